"""Records too long for CI (make model-records, model-linearity, model-detection, model-noise).

    python3 -m model.records RUNDIR {linearity,detection,noise,all}

RUNDIR is the run folder of the model bench at tt (`signoff sim signoff/correlator.toml model
--corner tt`, build/signoff/correlator.sim.model/spec/model/tt): its header.spice and cells.spice
(signoff's header and netlist at tt) serve the record's own ngspice runs, and its block records
give the model's parameters.  Each record writes its results into docs/model_records.md (a
generated file: it names this script, the command, the commit and the date) and its plot,
docs/plot_linearity.png, docs/plot_detection.png or docs/plot_noise.png (matplotlib, Agg).

- linearity: whole-circuit captures (transistors, d_cosim sequencer, meas.runner; four
  transients side by side) at eight echo amplitudes from 1/8 to 4 times the stated 25 mV at
  the pins, each in-phase and anti-phase, and the model's prediction of each;
- detection: the model's long capture (eight windows on the long-range bank) gives each pulse
  position's response; the probability of detection at Pfa = 1e-3 against echo amplitude for
  m-sequences of 127 and 1023 chips, and the host's sums at code offsets of 0 and 1 chip
  (model/detection.py says how the captures are accumulated);
- noise: the .noise spectra of the block decks at tt, one more .noise of the multiplier with
  its four bias lines from ideal (noiseless) sources at their operating points, and the model's
  noise of one short capture and of the trains, part by part.
"""
import json
import os
import subprocess
import sys
import time
from datetime import date
from pathlib import Path

import numpy as np

from meas import runner, timing
from meas.plans import Capture
from meas.records import read
from model import bench, blocks, decks, detection
from model import correlator as mc

ROOT = Path(__file__).resolve().parents[1]
DOCS = ROOT / "docs"
WORK = ROOT / "build" / "model_records"
RESULTS = WORK / "results.json"
NS = 1e-9
GAINS = (0.125, 0.25, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0)
AMPLITUDES = np.logspace(-5, -2, 61)   # V at the pin: 10 uV to 10 mV
CODES = (127, 1023)
PFA = 1e-3


def _corner_env(rundir):
    """Point meas.runner and meas.post at the bench run's header, netlist and .spiceinit."""
    rundir = Path(rundir).resolve()
    header, netlist = rundir / "header.spice", rundir / "cells.spice"
    for f in (header, netlist):
        if not f.is_file():
            raise FileNotFoundError(f"{f} is missing: run the model bench at tt first")
    params = {}
    for line in header.read_text().splitlines():
        if line.startswith(".param "):
            k, _, v = line[7:].partition("=")
            params[k.strip()] = v.strip()
        if line.startswith(".temp "):
            params["temp"] = line.split()[1]
    os.environ.update({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                       "SIGNOFF_VDD": params["vdd"], "SIGNOFF_VREF": params["vref"],
                       "SPICE_USERINIT_DIR": str(rundir.parents[2] / "spice")})
    return float(params["temp"])


# ---------------------------------------------------------------- linearity

def linearity(rundir):
    temp = _corner_env(rundir)
    p, _ = blocks.params(rundir, temp)
    work = WORK / "linearity"
    work.mkdir(parents=True, exist_ok=True)
    plans = {}
    for j in range(0, len(GAINS), 2):
        plan = []
        for n, g in enumerate(GAINS[j:j + 2]):
            plan += [Capture(f"in_{g:g}", 6 * n, "short", g, 1.0),
                     Capture(f"anti_{g:g}", 6 * n + 3, "short", -g, 1.0)]
        plans[f"lin{j // 2}"] = plan
    decks_ = {stem: bench.capture_deck(work, plan, stem) for stem, plan in plans.items()}
    t0 = time.time()
    errors = runner.run_all(work, decks_)
    if errors:
        raise RuntimeError("\n".join(errors))
    wall = time.time() - t0
    rows = []
    for stem, plan in plans.items():
        tr = bench.transistor_readouts(work, plan, stem)
        mo = bench.model_readouts(p, plan)
        for c_in, c_anti in zip(plan[::2], plan[1::2]):
            g = c_in.echo
            r_tr = tr[c_in.name] - tr[c_anti.name]
            r_mo = mo[c_in.name] - mo[c_anti.name]
            rows.append({"gain": g, "pin_mv": 1e3 * timing.ECHO_PIN_V * g,
                         "r_tr_mv": 1e3 * r_tr, "r_model_mv": 1e3 * r_mo,
                         "error_pct": 100 * (r_mo / r_tr - 1)})
    rows.sort(key=lambda r: r["gain"])
    by = {r["gain"]: r for r in rows}
    return {"rows": rows, "wall_s": wall,
            "ratio_tr": by[1.0]["r_tr_mv"] / by[0.5]["r_tr_mv"],
            "ratio_model": by[1.0]["r_model_mv"] / by[0.5]["r_model_mv"]}


def plot_linearity(res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    x = [4 * r["pin_mv"] for r in res["rows"]]
    fig, ax = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    ax.plot(x, [r["r_tr_mv"] for r in res["rows"]], "o", label="transistors (extracted core)")
    ax.plot(x, [r["r_model_mv"] for r in res["rows"]], "-", label="model")
    ax.set_xlabel("echo, mVpp differential at the pins")
    ax.set_ylabel("in-phase minus anti-phase, mV")
    ax.set_title("Response against echo amplitude, tt")
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---------------------------------------------------------------- detection

def long_responses(p, k0=0):
    """The model's long capture: OUT - VREF for an in-phase pulse at the stated amplitude in
    each window position alone, less the template-only capture (V); and the long and short
    responses (in-phase minus anti-phase)."""
    windows = [mc.Window(timing.window_open(k0 + i) * NS, timing.WIDTH * NS) for i in range(8)]
    t_read = timing.readout(k0, "long")[0] * NS

    def run(echo_gains):
        segs = []
        for i, w in enumerate(windows):
            c = Capture("x", k0 + i, "long", echo_gains[i], 1.0)
            t = mc.grid(w)
            segs.append((t, *bench.pin_waves(t, c)))
        return mc.long_capture(p, segs, windows, t_read)[0]

    base = run([0.0] * 8)
    r_pos = np.array([run([1.0 if j == i else 0.0 for j in range(8)]) - base for i in range(8)])
    r_long = run([1.0] * 8) - run([-1.0] * 8)
    mo = bench.model_readouts(p)
    return r_pos, r_long, mo["in"] - mo["anti"]


def detection_record(rundir):
    temp = _corner_env(rundir)
    p, _ = blocks.params(rundir, temp)
    r_pos, r_long, r_short = long_responses(p)
    w = mc.Window(timing.window_open(0) * NS, timing.WIDTH * NS)
    sigma_long, parts_long, _ = mc.output_noise(p, w, windows=8)
    out = {"r_pos_mv": list(1e3 * r_pos), "r_long_mv": 1e3 * r_long,
           "r_short_mv": 1e3 * r_short, "long_short_pct": 100 * (r_long / r_short - 1),
           "sigma_long_uv": 1e6 * sigma_long, "codes": {}}
    for length in CODES:
        code = detection.m_sequence(length)
        sigma_t, parts = detection.train_noise(p, length, w)
        mu0 = detection.code_output(code, 0, r_pos)
        mu1 = detection.code_output(code, 1, r_pos)
        pd = detection.pd_curve(AMPLITUDES, code, r_pos, sigma_t, pfa=PFA)
        # the echo amplitude at which Pd = 0.5 and 0.9 (closed form)
        z = detection.norm.isf(PFA)
        a_at = {q: timing.ECHO_PIN_V * (z + detection.norm.isf(1 - q)) * sigma_t / mu0
                for q in (0.5, 0.9)}
        out["codes"][str(length)] = {
            "polynomial": f"x^{detection.POLYNOMIALS[length][0]} + "
                          f"x^{detection.POLYNOMIALS[length][1]} + 1",
            "captures": length, "pulses": 8 * length,
            "sum0_mv": 1e3 * mu0, "sum1_mv": 1e3 * mu1, "ratio1": mu1 / mu0,
            "sigma_t_uv": 1e6 * sigma_t,
            "parts_uv": {k: 1e6 * float(np.sqrt(v)) for k, v in parts.items()},
            "a50_uv": 1e6 * a_at[0.5], "a90_uv": 1e6 * a_at[0.9],
            "pd": list(pd)}
    out["amplitudes_v"] = list(AMPLITUDES)
    return out


def plot_detection(res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    a = 1e6 * np.array(res["amplitudes_v"])
    for length, r in res["codes"].items():
        ax.semilogx(a, r["pd"], label=f"m-sequence {length} ({r['captures']} long captures)")
    ax.axhline(PFA, color="grey", lw=0.8, ls=":")
    ax.set_xlabel("echo amplitude at the pin, uV (stated: 25 000 uV)")
    ax.set_ylabel(f"Pd at Pfa = {PFA:g}")
    ax.set_title("Detection over code-modulated trains, model, tt")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---------------------------------------------------------------- noise

def bias_split_deck(header, netlist):
    """.noise of the multiplier twice: copy q with corr_bias, copy qi with its four bias lines
    from ideal sources set to copy q's operating point (noiseless bias)."""
    q = decks._quiet_mult("q")
    qi = [ln for ln in decks._quiet_mult("qi", iba_sink=False)
          if not ln.startswith(("IIREFqi", "XBqi"))]
    lines = [decks._head("model record: multiplier noise with and without its bias's noise",
                         header, netlist, sparse=True),
             "*---------------------------------------------------------------- params",
             "* none: corner params from signoff",
             "*---------------------------------------------------------------- sources, DUT",
             "VDD vdd 0 {vdd}", "VDDM vddm 0 {vdd}", "VREF vref 0 {vref}", "VPD pd 0 0",
             *q, "IINq 0 zq dc 0 ac 1", *qi, "IINqi 0 zqi dc 0 ac 1",
             "* copy qi's bias lines: ideal sources, set to copy q's levels by the control",
             *[f"V{n}qi {n}qi 0 dc 0" for n in ("vfh", "vfl", "vgh", "vgl")],
             "*---------------------------------------------------------------- control",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "op"]
    for n in ("vfh", "vfl", "vgh", "vgl"):
        lines += [f"let x = v({n}q)", f'set {n} = "$&x"', f"alter v{n}qi dc = ${n}"]
    lines += [f"noise v(zq) iinq {decks.NOISE_SWEEP}", "setplot previous",
              "let si = inoise_spectrum^2", "wrdata noise_q.txt si",
              f"noise v(zqi) iinqi {decks.NOISE_SWEEP}", "setplot previous",
              "let si = inoise_spectrum^2", "wrdata noise_qi.txt si", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_record(rundir):
    temp = _corner_env(rundir)
    p, _ = blocks.params(rundir, temp)
    work = WORK / "noise"
    work.mkdir(parents=True, exist_ok=True)
    errors = runner.run_all(work, {"bias_split": bias_split_deck(os.environ["SIGNOFF_HEADER"],
                                                                 os.environ["SIGNOFF_NETLIST"])})
    if errors:
        raise RuntimeError("\n".join(errors))
    q = read(work / "noise_q.txt", ("si",))
    qi = read(work / "noise_qi.txt", ("si",))
    w = mc.Window(timing.window_open(0) * NS, timing.WIDTH * NS)
    total, parts, kt_c = mc.output_noise(p, w)
    p_ideal = mc.Params(**{**p.__dict__, "s_i": qi["si"], "noise_f": qi["frequency"]})
    total_i, parts_i, _ = mc.output_noise(p_ideal, w)
    spot = {}
    for f0 in (1e3, 1e6, 1e8, 1e9):
        spot[f"{f0:g}"] = {"si": float(np.interp(f0, q["frequency"], q["si"])),
                           "si_ideal_bias": float(np.interp(f0, qi["frequency"], qi["si"])),
                           "sv": p.s_v,
                           "so": float(np.interp(f0, p.amp_f, p.s_o))}
    return {"f": list(q["frequency"]), "si": list(q["si"]), "si_ideal": list(qi["si"]),
            "amp_f": list(p.amp_f), "so": list(p.s_o), "sv": p.s_v,
            "reset_v2": p.reset_v2, "kt_c_b_v2": mc.K_BOLTZMANN * p.temp_k / p.c_b,
            "short_uv": 1e6 * total,
            "short_parts_uv": {k: 1e6 * float(np.sqrt(v)) for k, v in parts.items()},
            "short_ideal_bias_uv": 1e6 * total_i,
            "mult_ideal_bias_uv": 1e6 * float(np.sqrt(parts_i["mult"])),
            "kt_c_out_uv": 1e6 * float(np.sqrt(kt_c)), "spot": spot}


def plot_noise(res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    f = np.array(res["f"])
    ax.loglog(f, np.sqrt(res["si"]) * 1e12, label="multiplier at Z, pA/rtHz")
    ax.loglog(f, np.sqrt(res["si_ideal"]) * 1e12, "--",
              label="the same, bias lines noiseless, pA/rtHz")
    ax.loglog(res["amp_f"], np.sqrt(res["so"]) * 1e9, label="amp at OUT, nV/rtHz")
    ax.axhline(np.sqrt(res["sv"]) * 1e9, color="k", lw=0.8, ls=":",
               label="window path (R_S + R_on), nV/rtHz")
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("noise density")
    ax.set_title(".noise at tt (inputs quiet)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---------------------------------------------------------------- the document

def _git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def write_doc(results):
    """docs/model_records.md from the results of every record run so far."""
    def prov(r):
        return (f"`{r['command']}` at commit {r['commit']}{' (with local changes)' if r['dirty'] else ''}"
                f" on {r['date']}, {r['wall_s']:.0f} s")

    lines = ["# Model records (generated)", "",
             "Generated by model/records.py (`make model-records`, or one record each: "
             "`make model-linearity`, `make model-detection`, `make model-noise`); do not edit. "
             "Each record names the run that made it. The model's parameters come from the "
             "block decks of the model bench's run at tt that the record read "
             "(build/signoff/correlator.sim.model/spec/model/tt).", ""]
    lin = results.get("linearity")
    if lin:
        lines += ["## Linearity: response against echo amplitude, tt", "", prov(lin) + ".",
                  "Whole-circuit captures on the extracted core (corr_amp, corr_bias "
                  "schematic), in-phase and anti-phase at each amplitude, four transients "
                  "side by side; the model from the same waveforms and timing.", "",
                  "| echo at the pin, mV | mVpp differential | transistors, mV | model, mV "
                  "| model error |", "|---|---|---|---|---|"]
        for r in lin["rows"]:
            lines.append(f"| {r['pin_mv']:.3f} | {4 * r['pin_mv']:.1f} | {r['r_tr_mv']:.4f} | "
                         f"{r['r_model_mv']:.4f} | {r['error_pct']:+.2f}% |")
        lines += ["", f"Ratio of the responses to 100 and 50 mVpp (the stretch row linearity): "
                      f"transistors {lin['ratio_tr']:.4f}, model {lin['ratio_model']:.4f}.", "",
                  "![linearity](plot_linearity.png)", ""]
    det = results.get("detection")
    if det:
        lines += ["## Detection over code-modulated trains, tt (model)", "", prov(det) + ".",
                  "How the captures are accumulated is stated in model/detection.py; in short: "
                  "the template of each pulse carries the code's chip, the echo the same code "
                  "delayed; eight pulses on the long-range bank make a capture; the host adds "
                  "L captures (8 L pulses, eight code periods) after subtracting an echo-free "
                  "calibration; Pd is closed form (Gaussian noise from .noise).", "",
                  "Model long capture, one in-phase pulse at the stated 25 mV in each window "
                  "position, at the readout (mV): "
                  + ", ".join(f"{x:.4f}" for x in det["r_pos_mv"]) + ".",
                  f"Long range against short range (model): R_long {det['r_long_mv']:.3f} mV, "
                  f"R_short {det['r_short_mv']:.3f} mV, {det['long_short_pct']:+.2f}% "
                  "(the row long_vs_short reads the transistors). Noise of one long capture "
                  f"at OUT: {det['sigma_long_uv']:.0f} uV rms.", "",
                  "| code | LFSR | captures (pulses) | sum at offset 0, mV | sum at offset 1 "
                  "chip, mV | ratio | noise of the sum, uV rms (fast, slow, white) "
                  "| echo for Pd 0.5 / 0.9, uV |", "|---|---|---|---|---|---|---|---|"]
        for length, r in det["codes"].items():
            pu = r["parts_uv"]
            lines.append(f"| {length} | {r['polynomial']} | {r['captures']} ({r['pulses']}) | "
                         f"{r['sum0_mv']:.1f} | {r['sum1_mv']:.3f} | {r['ratio1']:+.5f} | "
                         f"{r['sigma_t_uv']:.0f} ({pu['fast']:.0f}, {pu['slow']:.0f}, "
                         f"{pu['white']:.0f}) | {r['a50_uv']:.1f} / {r['a90_uv']:.1f} |")
        lines += ["", "Sums at the stated echo of 25 mV; they scale with the echo. 'fast' is "
                  "the coloured noise above 1 / T_cycle (800 kHz), independent capture to "
                  "capture; 'slow' the coloured noise from 1 / (L T_cycle) to 800 kHz through "
                  "the host's comb of L readouts; 'white' the window path's and the reset's "
                  "sampled noise.", "", "![detection](plot_detection.png)", ""]
    noi = results.get("noise")
    if noi:
        sp = noi["spot"]
        lines += ["## Noise spectra, tt (.noise)", "", prov(noi) + ".",
                  "Estimates from .noise with the inputs quiet (ngspice has no periodic noise "
                  "analysis and its devices make no noise in a transient): the multiplier's "
                  "short-circuit noise current at Z (block mult_noise), once more with its "
                  "four bias lines from noiseless sources at the same levels; the window "
                  "path's series noise (sw_noise, window on); the amp's output noise (amp, "
                  "INP on 4.95 pF). One short capture's readout at OUT, rms, from 1 kHz:", "",
                  "| part | uV at OUT |", "|---|---|"]
        for k, v in noi["short_parts_uv"].items():
            lines.append(f"| {k} | {v:.1f} |")
        lines += [f"| total | {noi['short_uv']:.1f} |",
                  f"| kT/C_B through the window (beside 'reset', for comparison) | "
                  f"{noi['kt_c_out_uv']:.1f} |", "",
                  f"With the bias lines noiseless the multiplier's part is "
                  f"{noi['mult_ideal_bias_uv']:.1f} uV and the total {noi['short_ideal_bias_uv']:.1f} uV. "
                  f"The reset's sample at B from .noise: {1e6 * noi['reset_v2'] ** 0.5:.1f} uV "
                  f"rms; kT/C_B {1e6 * noi['kt_c_b_v2'] ** 0.5:.1f} uV.", "",
                  "| f | S_I multiplier, A^2/Hz | the same, bias noiseless | S_V window path, "
                  "V^2/Hz | S_O amp at OUT, V^2/Hz |", "|---|---|---|---|---|"]
        for f0, s in sp.items():
            lines.append(f"| {float(f0):.0e} Hz | {s['si']:.3e} | {s['si_ideal_bias']:.3e} | "
                         f"{s['sv']:.3e} | {s['so']:.3e} |")
        lines += ["", "![noise](plot_noise.png)", ""]
    (DOCS / "model_records.md").write_text("\n".join(lines))


RECORDS = {"linearity": (linearity, plot_linearity, "plot_linearity.png"),
           "detection": (detection_record, plot_detection, "plot_detection.png"),
           "noise": (noise_record, plot_noise, "plot_noise.png")}


def main(argv):
    if len(argv) != 3 or argv[2] not in (*RECORDS, "all"):
        print(f"usage: python3 -m model.records RUNDIR {{{','.join(RECORDS)},all}}",
              file=sys.stderr)
        return 2
    rundir = Path(argv[1])
    names = list(RECORDS) if argv[2] == "all" else [argv[2]]
    WORK.mkdir(parents=True, exist_ok=True)
    results = json.loads(RESULTS.read_text()) if RESULTS.is_file() else {}
    for name in names:
        run, plot, png = RECORDS[name]
        t0 = time.time()
        res = run(rundir)
        res.update({"command": f"make model-{name}" if argv[2] != "all" else "make model-records",
                    "commit": _git("rev-parse", "--short", "HEAD"),
                    "dirty": bool(_git("status", "--porcelain", "--untracked-files=no")),
                    "date": date.today().isoformat(), "wall_s": time.time() - t0})
        plot(res, DOCS / png)
        results[name] = res
        RESULTS.write_text(json.dumps(results, indent=1))
        print(f"{name}: {res['wall_s']:.0f} s")
    write_doc(results)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
