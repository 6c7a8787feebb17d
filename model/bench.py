"""Model bench (architecture section 6, model), a signoff command bench.

At the corner signoff sets, it runs side by side (meas.runner, four ngspice runs at a time, one
thread each, signoff's header and netlist in every deck):
- the block decks of model/decks.py: the multiplier through its terminations with its bias
  (V_Z0, G_Z and its curvature, Y_Z; the conversion gain into the window path at 4.09, 4.22,
  4.35, 4.48 and 4.61 GHz and at template amplitudes of 100, 50, 25 and 10 mV; the template-only
  term; A_m with Z held as multam takes it), the switches with the bank and the amp (g(t)
  through a window, R_S, R_on, the capacitances at B and Z, the pedestals and the close step's
  dependence on V_B, the range gate, the hold leakage), the amplifier (gain, offset, bandwidth),
  and .noise of the multiplier, the switches and the amplifier;
- the whole circuit's short-range capture, in-phase then anti-phase in one transient (as
  bench/capture.sp takes them, through meas.stimulus and the sequencer in d_cosim), its own run:
  no result is shared with another bench;
- the same in a wide window: 15 ns envelopes, the window as much wider than the capture's.
It then fits the model's parameters from the block decks alone (model/blocks.py), predicts the
in-phase minus anti-phase response of those same captures (the same pulse waveforms and window
timing, model/correlator.py) and prints

    error_pct = 100 (R_model / R_transistors - 1),   wide_error_pct likewise

with the fitted parameters, R_model and R_transistors, and the noise estimate.  It exits
non-zero, printing no figure, when a simulation fails or a figure can't be read.

    python3 -m model.bench          (signoff runs it from the project's root)
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

from meas import post, runner, stimulus, timing
from meas.plans import Capture
from meas.records import RecordError, read
from model import blocks, decks
from model import correlator as mc

NS = 1e-9
PLAN = [Capture("in", 0, "short", 1.0, 1.0), Capture("anti", 3, "short", -1.0, 1.0)]
TRACES = ("out", "win", "en", "rst", "b", "z")

# the wide-window check: a 15 ns envelope in a window as much wider than the capture's, with its
# lead and tail, read as much later
WIDE_BASE = 15.0                                      # ns
WIDE_WIDTH = timing.WIDTH + WIDE_BASE - timing.BASE   # ns
WIDE_LATE = WIDE_WIDTH - timing.WIDTH                 # ns
WIDE_PLAN = [Capture("wide_in", 0, "short", 1.0, 1.0, shift=WIDE_LATE),
             Capture("wide_anti", 3, "short", -1.0, 1.0, shift=WIDE_LATE)]


NOISE_NOTE = ("# noise_*: estimates from .noise (inputs quiet, the window's path on, the reset on,"
              " the amp at its input's bank), taken through the capture's windowed transfer;"
              " ngspice has no periodic noise analysis and its devices make no noise in a"
              " transient")


def capture_deck(rundir, plan=PLAN, stem="capture", base=timing.BASE, late=0.0):
    """The whole circuit's capture deck: signoff's header and cells, the plan's sources
    (envelopes of base ns, readouts late ns later), the fixture, spice/corr_top.spice and the
    sequencer (meas.runner.preamble)."""
    (Path(rundir) / f"{stem}.inc").write_text(
        stimulus.deck_sources(plan, f"model bench: {', '.join(c.name for c in plan)}",
                              base=base, late=late))
    return (runner.preamble(f"model bench: whole-circuit capture {stem}", f"{stem}.inc")
            + runner.capture_control(stem, ("b", "z")))


def make_decks(rundir):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # the whole-circuit captures first: they are the longest runs
    wide = capture_deck(rundir, WIDE_PLAN, "wide", WIDE_BASE, WIDE_LATE)
    return {"wide": wide, "capture": capture_deck(rundir), **decks.block_decks(header, netlist)}


def transistor_readouts(rundir, plan=PLAN, stem="capture", late=0.0):
    """{capture: OUT - VREF at its readout, late ns later} (V), after checking that EN passed
    each capture's window (meas.post.checked)."""
    rec = read(Path(rundir) / f"{stem}.txt", TRACES)
    vref = float(os.environ["SIGNOFF_VREF"])
    return {k: v - vref for k, v in post.checked(rec, plan, late).items()}


def pin_waves(t, c, echo_gain=None, base=timing.BASE):
    """Echo and template of capture c at the pins (stated amplitudes: half the sources' EMF,
    the waveform meas.stimulus writes), on the grid t (s)."""
    gain = c.echo if echo_gain is None else echo_gain
    out = []
    for amplitude in (timing.ECHO_PIN_V * gain, timing.TMPL_PIN_V * c.tmpl):
        tv = np.array(stimulus.pulse(c.k, amplitude, base=base))
        out.append(np.interp(t, tv[:, 0] * NS, tv[:, 1], left=0.0, right=0.0))
    return out


def capture_window(c, width=timing.WIDTH):
    return mc.Window(timing.window_open(c.k) * NS, width * NS)


def model_readouts(p, plan=PLAN, base=timing.BASE, width=timing.WIDTH, late=0.0):
    """{capture: OUT - VREF at its readout} (V) by the model, same waveforms and timing."""
    out = {}
    for c in plan:
        w = capture_window(c, width)
        t = mc.grid(w)
        echo, template = pin_waves(t, c, base=base)
        t_read = (timing.readout(c.k, c.rng)[0] + late) * NS
        out[c.name], _ = mc.short_capture(p, t, echo, template, w, t_read)
    return out


def wide_responses(rundir, p):
    """(R_model, R_transistors) of the wide-window check (V)."""
    tr = transistor_readouts(rundir, WIDE_PLAN, "wide", WIDE_LATE)
    mo = model_readouts(p, WIDE_PLAN, WIDE_BASE, WIDE_WIDTH, WIDE_LATE)
    r_tr = tr["wide_in"] - tr["wide_anti"]
    if r_tr == 0:
        raise RecordError("the transistors' wide-window response is zero")
    return mo["wide_in"] - mo["wide_anti"], r_tr


def figures(p, extra, r_model, r_tr, quiet_model, wide):
    """The bench's figures, in the order printed; wide: (R_model, R_transistors) of the
    wide-window check."""
    w = capture_window(PLAN[0])
    noise, parts, kt_c = mc.output_noise(p, w)
    k435 = complex(mc.conversion_gain(p, 4.35e9))
    uv = 1e6
    return {
        "error_pct": 100.0 * (r_model / r_tr - 1.0),
        "r_model_mv": 1e3 * r_model,
        "r_transistors_mv": 1e3 * r_tr,
        "wide_error_pct": 100.0 * (wide[0] / wide[1] - 1.0),
        "wide_r_model_mv": 1e3 * wide[0],
        "wide_r_transistors_mv": 1e3 * wide[1],
        "wide_window_ns": WIDE_WIDTH,
        "am_v": k435.real,
        "am_phase_deg": float(np.degrees(np.angle(k435))),
        "am_held_v": extra["am_held"],
        "am_fall_pct": 100.0 * (mc.am(p, 4.61e9) / mc.am(p, 4.09e9) - 1.0),
        "am_comp_pct": 100.0 * (abs(mc.compression(p, 0.05)) - 1.0),
        "comp_resid_pct": 100.0 * extra["comp_resid"],
        "gz_ms": 1e3 * p.g_z,
        "gz2_ma_v2": 1e3 * p.g_z2,
        "vz0_mv": 1e3 * p.v_z0,
        "ft_pct": mc.feedthrough_pct(p, 4.35e9),
        "cz_ff": 1e15 * p.c_z,
        "cb_pf": 1e12 * p.c_b,
        "clong_pf": 1e12 * p.c_long,
        "rs_ohm": p.r_s,
        "ron_ohm": p.r_on,
        "tau_c_ns": 1e9 * p.tau_c,
        "k_close_pct": 100.0 * p.k_close,
        "ileak_pa": 1e12 * p.i_leak,
        "droop_pct": 100.0 * (1.0 - np.exp(-p.g_leak * 1e-6 / p.c_long)),
        "amp_gain": p.gain,
        "amp_f3db_mhz": 1e-6 * p.f3db,
        "quiet_model_mv": 1e3 * quiet_model,
        "noise_uv": uv * noise,
        "noise_mult_uv": uv * np.sqrt(parts["mult"]),
        "noise_switch_uv": uv * np.sqrt(parts["switch"]),
        "noise_reset_uv": uv * np.sqrt(parts["reset"]),
        "noise_amp_uv": uv * np.sqrt(parts["amp"]),
        "kt_c_uv": uv * np.sqrt(kt_c),
    }


def evaluate(rundir, temp_c):
    """Fit, predict and compare from the records in rundir: the figures, or an exception."""
    p, extra = blocks.params(rundir, temp_c)
    tr = transistor_readouts(rundir)
    r_tr = tr["in"] - tr["anti"]
    if r_tr == 0:
        raise RecordError("the transistors' response is zero")
    mo = model_readouts(p)
    r_model = mo["in"] - mo["anti"]
    quiet = mc.short_capture(p, *_quiet(PLAN[0]))[0]
    figs = figures(p, extra, r_model, r_tr, quiet, wide_responses(rundir, p))
    bad = [k for k, v in figs.items() if not np.isfinite(v)]
    if bad:
        raise ValueError(f"figure(s) not finite: {', '.join(bad)}")
    return figs


def _quiet(c):
    """Arguments of short_capture for a capture with both inputs quiet at c's window."""
    w = capture_window(c)
    t = mc.grid(w)
    return t, np.zeros_like(t), np.zeros_like(t), w, timing.readout(c.k, c.rng)[0] * NS


def main():
    start = time.monotonic()
    rundir = Path(os.environ["SIGNOFF_DIR"])
    errors = runner.run_all(rundir, make_decks(rundir))
    if errors:
        print("model: " + "\n".join(errors), file=sys.stderr)
        return 1
    try:
        figs = evaluate(rundir, float(os.environ["SIGNOFF_TEMP"]))
    except (blocks.BlockError, RecordError, ValueError, KeyError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    # the bench's own wall time, for CI's summary (not a row)
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(NOISE_NOTE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
