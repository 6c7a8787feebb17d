"""Reading the block decks' results (model/decks.py) into the model's parameters.

Every figure a deck prints as "fig NAME = VALUE" must appear exactly once and be a finite
number; every record must be whole (meas/records.py).  Anything else raises BlockError, and the
bench then prints no figure.
"""
import math
import re
from pathlib import Path

import numpy as np

from meas.records import RecordError, read
from model import correlator as mc
from model import decks

A1 = 0.025   # V: echo amplitude at a matched pin in the multiplier decks


class BlockError(ValueError):
    """A block deck's log or record is missing, garbled or incomplete."""


_FIG = re.compile(r"^fig (\w+) = (\S*)\s*$")


def figures(log, names):
    """{name: value} of the fig lines of a deck's log; each of names exactly once, finite."""
    log = Path(log)
    if not log.is_file():
        raise BlockError(f"{log}: no such log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        m = _FIG.match(line.strip())
        if not m:
            continue
        name, text = m.groups()
        if name in found:
            raise BlockError(f"{log}: figure {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise BlockError(f"{log}: figure {name} is not a number ({text!r})") from None
        if not math.isfinite(value):
            raise BlockError(f"{log}: figure {name} is {value}")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BlockError(f"{log}: missing figure(s) {', '.join(missing)}")
    return {n: found[n] for n in names}


def _record(path, need):
    try:
        return read(path, need)
    except RecordError as exc:
        raise BlockError(str(exc)) from None


def multiplier(d, g_on, freqs=decks.FREQS, amps=decks.AMPS):
    """Multiplier parameters from mult_dc, mult_fNNNN and mult_noise in folder d; g_on, the
    window path's conductance (sw_g), refers the current into the path's hold to Z's Norton
    current: I_N = I_hold (G_Z + g_on) / g_on."""
    dc = figures(d / "mult_dc.log", ["vz0_mv", "stack_ma", "iz_m20", "iz_m1", "iz_z0", "iz_p1",
                                     "iz_p20"])
    g_z = -(dc["iz_p1"] - dc["iz_m1"]) / 2.0e-3
    g_z2 = -(dc["iz_p20"] + dc["iz_m20"] - 2.0 * dc["iz_z0"]) / (2.0 * 0.020 ** 2)
    if not g_z > 0:
        raise BlockError(f"mult_dc: G_Z = {g_z:.4g} S is not positive")
    yz = _record(d / "mult_yz.txt", ("yz",))
    f = yz["frequency"]
    band = (f >= 1.0e8) & (f <= 1.2e9)
    if band.sum() < 3:
        raise BlockError("mult_yz.txt: fewer than three points from 100 MHz to 1.2 GHz")
    c_zm = float(np.sum(np.imag(yz["yz"][band]) * f[band]) / np.sum((2 * np.pi) * f[band] ** 2))
    def gain_run(f0, a2):
        stem = decks.mult_stem(f0, a2)
        r = figures(d / f"{stem}.log", ["iz_p0", "iz_p180", "iz_m90", "iz_p90", "f0_hz", "a2_v"])
        if abs(r["f0_hz"] - f0) > 1.0 or abs(r["a2_v"] - a2) > 1e-9:
            raise BlockError(f"{stem}: ran at {r['f0_hz']:g} Hz, {r['a2_v']:g} V")
        norton = (g_z + g_on) / g_on
        k = (((r["iz_p0"] - r["iz_p180"]) + 1j * (r["iz_m90"] - r["iz_p90"])) * norton
             / (g_z * A1 * a2))
        # template-only: the mean of the four copies (the quiet current is nil at the hold)
        i_t = (r["iz_p0"] + r["iz_p180"] + r["iz_m90"] + r["iz_p90"]) / 4.0 * norton
        return k, i_t

    k_gain = np.array([gain_run(f0, decks.A2_REF)[0] for f0 in freqs])
    k_ref, i_t = gain_run(decks.F_REF, decks.A2_REF)
    h = figures(d / f"{decks.mult_stem(decks.F_REF)}.log", ["iz_h0", "iz_h180"])
    am_held = (h["iz_h0"] - h["iz_h180"]) / (g_z * A1 * decks.A2_REF)
    # template-only term over the template's mean square a2^2 / 2
    kappa_t = i_t / (decks.A2_REF ** 2 / 2.0)
    # compression with the template's amplitude: K(A) = K_0 (1 - c A^2), least squares over
    # the stated amplitude and those of decks.AMPS (complex K_0 and c)
    amps = np.array([decks.A2_REF, *amps])
    ks = np.array([k_ref] + [gain_run(decks.F_REF, a)[0] for a in amps[1:]])
    m = np.vstack([np.ones(len(amps)), -amps ** 2]).T.astype(complex)
    (k0, k0c), *_ = np.linalg.lstsq(m, ks, rcond=None)
    c_comp = k0c / k0
    resid = np.max(np.abs(k0 * (1 - c_comp * amps ** 2) - ks) / np.abs(ks))
    nz = _record(d / "mult_noise.txt", ("si",))
    return {"freqs": np.array(freqs, dtype=float), "k_gain": k_gain, "a2_ref": decks.A2_REF,
            "a2_min": float(amps.min()), "a2_max": float(amps.max()),
            "c_comp": complex(c_comp), "comp_resid": float(resid), "am_held": am_held,
            "kappa_t": kappa_t, "g_z": g_z, "g_z2": g_z2, "c_zm": c_zm,
            "v_z0": dc["vz0_mv"] * 1e-3, "noise_f": nz["frequency"], "s_i": nz["si"],
            "stack_ma": dc["stack_ma"]}


def switches(d):
    """Switch, bank and leakage parameters from sw_g, sw_p, sw_c and sw_noise in folder d."""
    g = figures(d / "sw_g.log", ["rs_ohm", "ron_ohm", "t_open_s", "width_s"])
    rec = _record(d / "sw_g.txt", ("g", "gl"))
    g_t = rec["time"] - g["t_open_s"]
    keep = np.concatenate(([True], np.diff(g_t) > 0))
    ped = figures(d / "sw_p.log", ["rst_step_mv", "open_step_mv", "close_step_mv",
                                   "close_before_mv", "close_after_mv"])
    if not ped["close_before_mv"] > 1.0:
        raise BlockError(f"sw_p: B's split before the close is {ped['close_before_mv']:g} mV")
    cap = figures(d / "sw_c.log", ["g_range_ms", "ileak_pa", "gleak_ps", "c_short_pf",
                                   "c_long_pf", "c_zsw_pf", "c_open_pf"])
    c_ch = (cap["c_open_pf"] - cap["c_zsw_pf"] - cap["c_short_pf"]) * 1e-12
    nz = _record(d / "sw_noise.txt", ("sv",))
    band = (nz["frequency"] >= 1e6) & (nz["frequency"] <= 1e9)
    if band.sum() < 3:
        raise BlockError("sw_noise.txt: fewer than three points from 1 MHz to 1 GHz")
    rn = figures(d / "sw_noise.log", ["reset_noise_v2"])
    return {"g_t": g_t[keep], "g_w": rec["g"][keep], "g_w_long": rec["gl"][keep],
            "width_g": g["width_s"],
            "width_max": decks.W_LONG,
            "r_s": g["rs_ohm"], "r_on": g["ron_ohm"],
            "c_zsw": cap["c_zsw_pf"] * 1e-12, "c_ch": c_ch, "c_b": cap["c_short_pf"] * 1e-12,
            "c_long": cap["c_long_pf"] * 1e-12, "g_range": cap["g_range_ms"] * 1e-3,
            "k_close": ped["close_after_mv"] / ped["close_before_mv"] - 1.0,
            "rst_step": ped["rst_step_mv"] * 1e-3, "open_step": ped["open_step_mv"] * 1e-3,
            "close_step": ped["close_step_mv"] * 1e-3,
            "i_leak": cap["ileak_pa"] * 1e-12, "g_leak": cap["gleak_ps"] * 1e-12,
            "s_v": float(np.mean(nz["sv"][band])), "reset_v2": rn["reset_noise_v2"]}


def readout_amp(d):
    """Gain, offset, bandwidth and output noise of corr_amp from the deck amp in folder d."""
    a = figures(d / "amp.log", ["offset_mv", "gain_dc"])
    ac = _record(d / "amp_ac.txt", ("h",))
    mag = np.abs(ac["h"])
    low = mag[0]
    below = np.flatnonzero(mag < low / math.sqrt(2.0))
    if len(below) == 0 or below[0] == 0:
        raise BlockError("amp_ac.txt: no -3 dB point in the sweep")
    i = below[0]
    # log-linear interpolation of the crossing
    x0, x1 = math.log(ac["frequency"][i - 1]), math.log(ac["frequency"][i])
    y0, y1 = mag[i - 1], mag[i]
    f3 = math.exp(x0 + (low / math.sqrt(2.0) - y0) * (x1 - x0) / (y1 - y0))
    nz = _record(d / "amp_noise.txt", ("so",))
    return {"gain": a["gain_dc"], "offset": a["offset_mv"] * 1e-3, "f3db": f3,
            "amp_f": nz["frequency"], "s_o": nz["so"]}


def fit_q_open(p):
    """The charge the window's channel takes from B as it opens, from the quiet copy of sw_p:
    Z from the quiet multiplier (its G_Z, curvature, capacitance and V_Z0), B from the RST
    fall's step; the model without that charge against B's measured level just before the
    close, times C_B."""
    from dataclasses import replace
    q = replace(p, q_open=0.0, i_leak=0.0, g_leak=0.0)
    w = mc.Window(decks.T_WQ, decks.W_CAPTURE)
    t = mc.grid(w)
    _, before, _ = mc.capture(q, t, np.zeros_like(t), [w], p.rst_step)
    # at the close, B's level relaxes toward Z; a charge dq at the opening is left with the
    # fraction that the open window's decay leaves of a step at B
    _, before1, _ = mc.capture(replace(q, q_open=1e-15), t, np.zeros_like(t), [w], p.rst_step)
    per_fc = before1[0] - before[0]
    return 1e-15 * (p.v_bq - before[0]) / per_fc


def params(d, temp_c):
    """The model's parameters at one corner from the block decks' results in folder d."""
    d = Path(d)
    sw = switches(d)
    m = multiplier(d, 1.0 / (sw["r_s"] + sw["r_on"]))
    extra = {k: m.pop(k) for k in ("stack_ma", "comp_resid", "am_held")}
    p = mc.Params(**m, **sw, **readout_amp(d), q_open=0.0, temp_k=temp_c + 273.15)
    from dataclasses import replace
    return replace(p, q_open=fit_q_open(p)), extra
