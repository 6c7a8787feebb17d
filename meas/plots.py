"""The datasheet's plots and the Touchstone files, from the records of one signoff run.

    python3 -m meas.plots plots RUN OUTDIR        docs/plot_capture.png, plot_s11.png, plot_wakeup.png
    python3 -m meas.plots touchstone RUN OUTDIR   one .s1p a pin and a corner (corr_top_PIN_CORNER.s1p)

RUN is a run folder of `signoff run signoff/correlator.toml` (build/signoff/correlator by
default in the Makefile), whose spec/BENCH/CORNER/ folders hold the benches' wrdata records:
capture at tt (OUT, B, WIN of the in-phase and anti-phase captures), s11 at each corner (V and I
at each driven pin), wakeup at ss_cold (the responses on the 25 ns grid).  Nothing is simulated
here: a plot shows the run whose records it read, which the datasheet names.  A missing or
garbled record stops the script (non-zero) before any file is written.
"""
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from meas import extract, plans, post, timing
from meas.records import RecordError, read

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
PINS = {"ep": "ECHO_P", "en": "ECHO_N", "tp": "TMPL_P", "tn": "TMPL_N"}
Z0 = 50.0


def corner_params(name):
    """vdd and the params of a corner, from the project's copy of the locked corners."""
    cfg = tomllib.loads((ROOT / "signoff" / "corners.part.toml").read_text())
    for c in cfg["corner"]:
        if c["name"] == name:
            return {"vdd": c["vdd"], **c.get("params", {})}
    raise KeyError(f"corner {name} is not in signoff/corners.part.toml")


def _set_corner(name):
    """The environment that meas.post reads in a signoff run (SIGNOFF_VDD, SIGNOFF_VREF)."""
    p = corner_params(name)
    os.environ["SIGNOFF_VDD"] = str(p["vdd"])
    os.environ["SIGNOFF_VREF"] = str(p["vref"])


def capture_traces(run):
    """(t in ns, OUT - VREF in mV, B - VREF in mV, WIN in V) of the capture bench at tt, from
    just before the in-phase capture's RST falls to the anti-phase one's readout, and the two
    readouts' spans (ns)."""
    rec = read(Path(run) / "spec" / "capture" / "tt" / "capture.txt",
               ("out", "b", "win", "vref"))
    plan = plans.PLANS["capture"]
    first, anti = post.by_name(plan, "in"), post.by_name(plan, "anti")
    t0 = timing.rst_fall(first.k) - 10.0
    t1 = timing.readout(anti.k, anti.rng)[1] + 20.0
    t = rec["time"] / extract.NS
    sel = (t >= t0) & (t <= t1)
    spans = [timing.readout(c.k, c.rng) for c in (first, anti)]
    vref = rec["vref"][sel]
    return (t[sel], 1e3 * (rec["out"][sel] - vref), 1e3 * (rec["b"][sel] - vref),
            rec["win"][sel], spans)


def reflections(run):
    """{corner: {pin: (f in Hz, S11 complex)}} from the s11 records of each corner: Z_in =
    V(pin) / I(into pin), S11 against 50 ohm."""
    out = {}
    for corner in CORNERS:
        out[corner] = {}
        for pin in PINS:
            rec = read(Path(run) / "spec" / "s11" / corner / f"s11_{pin}.txt", ("vpin", "ipin"))
            z = rec["vpin"] / rec["ipin"]
            out[corner][pin] = (rec["frequency"], (z - Z0) / (z + Z0))
    return out


def s11_curves(run):
    """{corner: {pin: (f in GHz, S11 in dB)}} from the s11 records of each corner."""
    return {corner: {pin: (f / 1e9, 20.0 * np.log10(np.abs(g))) for pin, (f, g) in by_pin.items()}
            for corner, by_pin in reflections(run).items()}


def wake_curve(run):
    """(d in ns, response in mV) of the wake-up bench at ss_cold, and its wake_ns."""
    _set_corner("ss_cold")
    responses = post.wake_responses(Path(run) / "spec" / "wakeup" / "ss_cold")
    d = np.array(sorted(responses))
    r = np.array([responses[x] for x in d])
    wake = extract.wake_ns(responses, timing.WAKE_REF, 0.01, timing.WAKE_GRID)
    return d, r, wake


def plots(run, outdir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read every record first: a missing one writes no plot at all
    t, out, b, win, spans = capture_traces(run)
    curves = s11_curves(run)
    d, r, wake = wake_curve(run)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    small = {"figsize": (6.4, 3.6), "dpi": 80}

    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, **small)
    ax1.plot(t, out, label="OUT - VREF")
    ax1.plot(t, b, label="B - VREF")
    for s0, s1 in spans:
        ax1.axvspan(s0, s1, color="0.85")
    ax1.set_ylabel("mV")
    ax1.legend(loc="upper right", fontsize=8)
    ax1.set_title("capture at tt: in-phase, then anti-phase (readouts shaded)", fontsize=9)
    ax2.plot(t, win, color="0.3", lw=0.8)
    ax2.set_ylabel("WIN (V)")
    ax2.set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(outdir / "plot_capture.png")
    plt.close(fig)

    fig, ax = plt.subplots(**small)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for corner, by_pin in curves.items():
        for i, (pin, (f, s)) in enumerate(by_pin.items()):
            ax.plot(f, s, styles[corner], color=f"C{i}",
                    label=PINS[pin] if corner == "tt" else None)
    ax.axvspan(4.09, 4.61, color="0.9")
    ax.axhline(-10.0, color="k", lw=0.8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S11 (dB)")
    ax.set_title("S11 of each pin, PD low (tt solid, ss_cold dashed, ff_hot dotted)", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(outdir / "plot_s11.png")
    plt.close(fig)

    fig, ax = plt.subplots(**small)
    ax.plot(d, r, "o-", ms=3)
    ref = r[d == timing.WAKE_REF][0]
    ax.axhspan(0.99 * ref, 1.01 * ref, color="0.85")
    ax.axvline(wake, color="k", lw=0.8)
    ax.set_xscale("log")
    ax.set_xlabel("window opens d after PD falls (ns)")
    ax.set_ylabel("response (mV)")
    ax.set_title(f"wake-up at ss_cold: within 1% of d = 2 us from {wake:.0f} ns", fontsize=9)
    fig.tight_layout()
    fig.savefig(outdir / "plot_wakeup.png")
    plt.close(fig)


def touchstone(run, outdir):
    """One-port Touchstone files (S, magnitude-angle, 50 ohm) of each pin at each corner."""
    import skrf
    curves = reflections(run)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for corner, by_pin in curves.items():
        for pin, (f, g) in by_pin.items():
            net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"),
                               s=g.reshape(-1, 1, 1), z0=Z0,
                               name=f"corr_top_{PINS[pin].lower()}_{corner}")
            net.write_touchstone(str(outdir / net.name), form="ma")


def main(argv):
    if len(argv) != 4 or argv[1] not in ("plots", "touchstone"):
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[2])
    if not (run / "spec").is_dir():
        print(f"meas.plots: {run} holds no spec/ folder of a signoff run", file=sys.stderr)
        return 2
    try:
        (plots if argv[1] == "plots" else touchstone)(run, argv[3])
    except (RecordError, ValueError, KeyError, IndexError) as exc:
        print(f"meas.plots: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
