"""Extraction of the figures of architecture section 6 from wrdata records.

Times in records are in seconds, times in meas.timing in nanoseconds.  Every function raises
RecordError (or ValueError) rather than return a figure it could not compute in full.
"""
import numpy as np

from meas import timing
from meas.records import RecordError

NS = 1e-9


def mean_over(t, v, t0, t1):
    """Time average of the piecewise-linear record v(t) over [t0, t1] (seconds)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if not t1 > t0:
        raise ValueError(f"empty averaging span {t0}..{t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise RecordError(f"span {t0:.4g}..{t1:.4g} s lies outside the record "
                          f"{t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    vs = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2.0 / (t1 - t0))


def readout(rec, k_first, rng, t_first=timing.T_FIRST, extra_ns=0.0):
    """Mean of OUT over the readout of a capture whose first window is k_first (V)."""
    t0, t1 = timing.readout(k_first, rng, t_first)
    return mean_over(rec["time"], rec["out"], (t0 + extra_ns) * NS, (t1 + extra_ns) * NS)


def response_mv(rec_in, rec_anti, k_first=0, rng="short", t_first=timing.T_FIRST):
    """In-phase minus anti-phase output at the readout, mV (sign kept: review finding R5)."""
    return 1e3 * (readout(rec_in, k_first, rng, t_first) - readout(rec_anti, k_first, rng, t_first))


def windows_passed(rec, vdd, t0_ns=None, t1_ns=None):
    """Count the WIN pulses during which EN is high and RST low at the pulse's centre,
    of those whose centre lies in [t0, t1] (ns; the whole record by default)."""
    t, win, en, rst = rec["time"], rec["win"], rec["en"], rec["rst"]
    half = vdd / 2.0
    high = win > half
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    count = 0
    for r in rises:
        later = falls[falls > r]
        if len(later) == 0:
            raise RecordError("a WIN pulse does not end within the record")
        centre = 0.5 * (t[r] + t[later[0]])
        if t0_ns is not None and centre < t0_ns * NS or t1_ns is not None and centre > t1_ns * NS:
            continue
        if np.interp(centre, t, en) > half and np.interp(centre, t, rst) < half:
            count += 1
    return count


def rises(t, v, level):
    """Times (s) at which the record v(t) crosses level upward, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    idx = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    return [float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])) for i in idx]


def power_mw(rec, t0_ns, t1_ns, iref_a):
    """Mean power delivered by the VDD, VREF and IREF sources over [t0, t1], mW.

    ngspice gives a source that delivers current a negative current: P = -V.I for the voltage
    sources; the IREF current source pushes iref_a into the IREF pin: P = V(IREF) iref_a.
    """
    p = -rec["vdd"] * rec["ivdd"] - rec["vref"] * rec["ivref"] + rec["iref"] * iref_a
    return 1e3 * mean_over(rec["time"], p, t0_ns * NS, t1_ns * NS)


def pd_current_ua(rec, t0_ns, t1_ns):
    """Power-down current: mean(-I(VDD)) + mean(|I(VREF)|) over [t0, t1], uA.

    A mean(-I(VDD)) below -1 nA means the supply sinks current: a wrong sign (review finding
    R5), which must never pass as a small figure.
    """
    t = rec["time"]
    i_vdd = mean_over(t, -rec["ivdd"], t0_ns * NS, t1_ns * NS)
    if i_vdd < -1e-9:
        raise RecordError(f"mean(-I(VDD)) = {i_vdd:.3g} A is negative: sign error, no figure")
    i_vref = mean_over(t, np.abs(rec["ivref"]), t0_ns * NS, t1_ns * NS)
    return 1e6 * (i_vdd + i_vref)


def feedthrough_pct(v_inphase, v_tmpl, v_quiet):
    """100 (V_tmpl - V_quiet) / (V_inphase - V_quiet)."""
    if v_inphase == v_quiet:
        raise ValueError("in-phase output equals the quiet output: no response to refer to")
    return 100.0 * (v_tmpl - v_quiet) / (v_inphase - v_quiet)


# The amplifier's linear output range (architecture section 3, corr_amp): 0.25 V from each rail
OUT_HEADROOM = 0.25


def out_margin_mv(reads, vdd):
    """Least distance (mV) of the readouts {name: OUT} from the amplifier's linear output range
    [OUT_HEADROOM, vdd - OUT_HEADROOM]: negative when a readout lies outside it."""
    if not reads:
        raise RecordError("no readouts")
    return 1e3 * min(min(v - OUT_HEADROOM, vdd - OUT_HEADROOM - v) for v in reads.values())


def span_margin_mv(rec, t0_ns, t1_ns, vdd):
    """Least distance (mV) of OUT from the amplifier's linear output range over t0 to t1 (every
    sample in between): negative where OUT leaves it."""
    t = rec["time"]
    inside = (t >= t0_ns * NS) & (t <= t1_ns * NS)
    if not inside.any():
        raise RecordError(f"no sample of OUT from {t0_ns:g} to {t1_ns:g} ns")
    out = rec["out"][inside]
    return 1e3 * min(out.min() - OUT_HEADROOM, vdd - OUT_HEADROOM - out.max())


def wake_ns(responses, d_ref=2000.0, tol=0.01, grid=25.0):
    """Least d after which the response stays within tol of its value at d_ref.

    responses: {d_ns: response}.  The d must cover the grid without a gap wider than grid,
    end at d_ref and be given once each; the order given does not matter.
    """
    if not responses:
        raise RecordError("no captures")
    ds = sorted(float(d) for d in responses)
    if ds[-1] != d_ref:
        raise RecordError(f"the last capture is at d = {ds[-1]:g} ns, not at the reference {d_ref:g} ns")
    gaps = np.diff(ds)
    if len(gaps) and gaps.max() > grid + 1e-9:
        raise RecordError(f"a gap of {gaps.max():g} ns in the grid of d (at most {grid:g} ns)")
    ref = responses[d_ref] if d_ref in responses else responses[int(d_ref)]
    if ref == 0:
        raise RecordError("the settled response is zero")
    wake = d_ref
    for d in reversed(ds):
        r = responses[d] if d in responses else responses[int(d)]
        if abs(r - ref) <= tol * abs(ref):
            wake = d
        else:
            break
    return wake


def s11_db(freq, z_in, f_lo=4.09e9, f_hi=4.61e9, z0=50.0):
    """Worst S11 (dB) over [f_lo, f_hi] of a one-port of input impedance z_in, by scikit-rf.

    The sweep may be given in either order (review finding L5): the points are sorted by
    frequency first, so a descending sweep gives the same figure as an ascending one.  A
    frequency given twice, or a sweep that does not reach both band edges, is refused.
    """
    import skrf

    freq = np.asarray(freq, dtype=float)
    z_in = np.asarray(z_in, dtype=complex)
    if freq.shape != z_in.shape or freq.ndim != 1 or len(freq) < 2:
        raise RecordError("frequency and impedance must be two equal columns of two or more points")
    order = np.argsort(freq, kind="stable")
    freq, z_in = freq[order], z_in[order]
    if np.any(np.diff(freq) == 0):
        raise RecordError("the sweep gives a frequency twice")
    if freq[0] > f_lo or freq[-1] < f_hi:
        raise RecordError(f"the sweep {freq[0]:.4g}..{freq[-1]:.4g} Hz does not cover "
                          f"{f_lo:.4g}..{f_hi:.4g} Hz")
    band = (freq >= f_lo) & (freq <= f_hi)
    if band.sum() < 2:
        raise RecordError("fewer than two points in the band")
    net = skrf.Network(frequency=skrf.Frequency.from_f(freq[band], unit="hz"),
                       z=z_in[band].reshape(-1, 1, 1), z0=z0)
    mag = np.abs(net.s[:, 0, 0])
    return float(20.0 * np.log10(max(mag.max(), 1e-12)))
