"""Post scripts of the top-level benches: read the wrdata record that a bench left in its run
folder and print its figures as "name = number" (architecture section 6).  The captures of a
bench follow one another in one transient (meas.plans), so one record holds them all.

    python3 -m meas.post BENCH [RUNDIR]        RUNDIR defaults to $SIGNOFF_DIR

Exits non-zero, printing no figure, when a record is missing or garbled.
"""
import os
import sys
from pathlib import Path

from meas import extract, plans, stimulus, timing
from meas.records import RecordError, read

TRACES = ("out", "win", "en", "rst")


def _vdd():
    return float(os.environ["SIGNOFF_VDD"])


def _vref():
    """The corner's VREF (signoff's param vref): the fixture's ideal source gives it."""
    return float(os.environ["SIGNOFF_VREF"])


def readouts(rec, plan, extra_ns=0.0):
    """{capture name: mean OUT over its readout} (V)."""
    return {c.name: extract.readout(rec, c.k, c.rng, extra_ns=extra_ns) for c in plan}


def passed(rec, c):
    """Windows that EN passed during capture c, from its RST fall to its readout."""
    return extract.windows_passed(rec, _vdd(), timing.rst_fall(c.k), plans.read_end(c))


def checked(rec, plan, extra_ns=0.0):
    """readouts(rec, plan, extra_ns), after checking that EN passed each capture's count of
    windows: a sequencer that never armed (a d_cosim that did not load, say) leaves OUT at its
    pedestal, whose differences are noise, not a figure."""
    for c in plan:
        n = passed(rec, c)
        if n != timing.COUNTS[c.rng]:
            raise RecordError(f"capture {c.name}: EN passed {n} windows, not "
                              f"{timing.COUNTS[c.rng]}")
    return readouts(rec, plan, extra_ns)


def by_name(plan, name):
    return next(c for c in plan if c.name == name)


def capture(d):
    plan = plans.PLANS["capture"]
    rec = read(d / "capture.txt", TRACES + ("vdd", "vref", "iref", "ivdd", "ivref"))
    v = checked(rec, plan)
    first, quiet = by_name(plan, "in"), by_name(plan, "quiet")
    t_rst = timing.rst_fall(first.k) - timing.RST_HIGH
    iref = float(os.environ["SIGNOFF_IREF_UA"]) * 1e-6
    return {
        "response_mv": 1e3 * (v["in"] - v["anti"]),
        "power_mw": extract.power_mw(rec, t_rst, timing.readout(first.k, first.rng)[1], iref),
        "windows_short": passed(rec, first),
        # the quiet capture's output offset, and OUT's distance from the edges of the
        # amplifier's linear range over the three readouts
        "quiet_offset_mv": 1e3 * (v["quiet"] - _vref()),
        "out_margin_mv": extract.out_margin_mv(v, _vdd()),
        # VREF's load: before the first RST, at rest after the quiet capture, and at the
        # in-phase and anti-phase readouts (the larger)
        "vref_start_ua": vref_load_ua(rec, VREF_START_NS, t_rst - 1.0),
        "vref_rest_ua": vref_load_ua(rec, *timing.readout(quiet.k, quiet.rng)),
        "vref_read_ua": max(vref_load_ua(rec, *timing.readout(c.k, c.rng))
                            for c in plan if c.name in ("in", "anti")),
    }


# the start of the capture bench's transient, left out of VREF's load before the first RST:
# the operating point's node charges settle there
VREF_START_NS = 10.0


def vref_load_ua(rec, t0_ns, t1_ns):
    """|mean current between the host's VREF source and the pin| from t0 to t1 (uA)."""
    return 1e6 * abs(extract.mean_over(rec["time"], rec["ivref"], t0_ns * extract.NS,
                                       t1_ns * extract.NS))


def feedthrough(d):
    """One mismatch sample: feedthrough, the response (review L4) and the quiet offsets of both
    ranges with OUT's margin to the amplifier's linear range over all five readouts (L1)."""
    v = checked(read(d / "feedthrough.txt", TRACES), plans.PLANS["feedthrough"])
    return {"feedthrough_pct": extract.feedthrough_pct(v["in"], v["tmpl"], v["quiet"]),
            "response_mv": 1e3 * (v["in"] - v["anti"]),
            "quiet_offset_mv": 1e3 * (v["quiet"] - _vref()),
            "quiet_long_offset_mv": 1e3 * (v["quiet_long"] - _vref()),
            "out_margin_mv": extract.out_margin_mv(v, _vdd())}


def s11(d):
    worst = None
    for pin in ("ep", "en", "tp", "tn"):
        rec = read(d / f"s11_{pin}.txt", ("vpin", "ipin"))
        value = extract.s11_db(rec["frequency"], rec["vpin"] / rec["ipin"])
        worst = value if worst is None else max(worst, value)
    return {"s11_db": worst}


def wake_responses(d, records=None):
    """{d_ns: response_mv} from the records of the wake-up transients in folder d."""
    records = records or wake_records(d)
    responses = {}
    for d0 in timing.WAKE_CLASSES:
        v = {tag: checked(*records[d0, tag]) for tag in ("in", "anti")}
        for dd, k in timing.wake_captures(d0):
            responses[dd] = 1e3 * (v["in"][f"in_{int(dd)}"] - v["anti"][f"anti_{int(dd)}"])
    return responses


def read_margin(rec, plan):
    """Least time (ns) from a capture's readout to the next capture's RST rise, RST's rises
    taken from the record (a capture read after the next RST would report the next one)."""
    rst_rises = extract.rises(rec["time"], rec["rst"], _vdd() / 2.0)
    if len(rst_rises) != len(plan):
        raise RecordError(f"RST rose {len(rst_rises)} times in the record, the plan has "
                          f"{len(plan)} captures")
    margins = []
    for c, t_next in zip(plan, rst_rises[1:]):
        extract.readout(rec, c.k, c.rng, extra_ns=c.hold)
        margins.append(t_next / extract.NS - plans.read_end(c))
    return min(margins) if margins else float("inf")


def wake_records(d):
    """{(d0, tag): (record, plan)} of the wake-up transients in folder d."""
    out = {}
    for d0 in timing.WAKE_CLASSES:
        for pol, tag in ((1, "in"), (-1, "anti")):
            out[d0, tag] = (read(d / f"wake_{int(d0):03d}_{tag}.txt", TRACES + ("ivref",)),
                            plans.wake_plan(d0, pol))
    return out


# the wake-up row's limit: VREF's load before the first RST is read where PD fell at least this
# long before, so that it is the settled load and not the amplifier's start
SETTLED_NS = 250.0


def before_reset(records):
    """OUT's least margin to the amplifier's range (mV) from PD's fall to the first RST, over
    the classes whose PD falls before that RST rises, and the largest |I(VREF)| (uA, mean over
    the last 20 ns before that RST) of the classes whose PD fell SETTLED_NS or more before it."""
    margins, loads = [], []
    for (d0, _), (rec, plan) in records.items():
        t_pd = timing.wake_pd_fall(d0)
        t_rst = timing.rst_fall(plan[0].k) - timing.RST_HIGH
        if t_pd < t_rst:
            margins.append(extract.span_margin_mv(rec, t_pd, t_rst, _vdd()))
        if t_rst - t_pd >= SETTLED_NS:
            loads.append(vref_load_ua(rec, t_rst - 20.0, t_rst))
    if not margins or not loads:
        raise RecordError(f"no wake-up class lets PD fall {SETTLED_NS:g} ns before its first RST")
    return min(margins), max(loads)


def wakeup(d):
    records = wake_records(d)
    responses = wake_responses(d, records)
    margin, load = before_reset(records)
    return {"wake_ns": extract.wake_ns(responses, timing.WAKE_REF, 0.01, timing.WAKE_GRID),
            "settled_mv": responses[timing.WAKE_REF],
            "read_margin_ns": min(read_margin(rec, plan) for rec, plan in records.values()),
            # power-up: OUT and VREF's load once PD has fallen, before the first RST
            "pre_rst_margin_mv": margin,
            "vref_pre_rst_ua": load}


def pdcurrent(d):
    rec = read(d / "pdcurrent.txt", ("ivdd", "ivref"))
    t0 = stimulus.PD_RISE + stimulus.PD_SPAN
    return {"pd_current_ua": extract.pd_current_ua(rec, t0, t0 + stimulus.PD_SPAN)}


def longrange(d):
    plan = plans.PLANS["longrange"]
    rec = read(d / "longrange.txt", TRACES)
    v = checked(rec, plan)
    short = 1e3 * (v["short_in"] - v["short_anti"])
    r_long = 1e3 * (v["long_in"] - v["long_anti"])
    late = {c.name: extract.readout(rec, c.k, c.rng, extra_ns=c.hold)
            for c in plan if c.rng == "long"}
    r_late = 1e3 * (late["long_in"] - late["long_anti"])
    return {
        "long_short_pct": 100.0 * (r_long / short - 1.0),
        "droop_pct": 100.0 * abs(r_long - r_late) / r_long,
        "windows_long": passed(rec, by_name(plan, "long_in")),
        "r_long_mv": r_long,
        "r_short_mv": short,
        "out_margin_mv": extract.out_margin_mv({**v, **{c + "_late": x for c, x in late.items()}},
                                               _vdd()),
    }


def linearity(d):
    v = checked(read(d / "linearity.txt", TRACES), plans.PLANS["linearity"])
    half = v["in_half"] - v["anti_half"]
    if half == 0:
        raise RecordError("zero response to the half echo")
    return {"ratio": (v["in"] - v["anti"]) / half}


def window(d):
    """The response with the window's close moved by each of plans.CLOSE_SHIFTS, as a change
    against the response at the close that meas.timing sets (%)."""
    v = checked(read(d / "window.txt", TRACES), plans.PLANS["window"])
    r = {s: v[f"in_{plans.shift_name(s)}"] - v[f"anti_{plans.shift_name(s)}"]
         for s in plans.CLOSE_SHIFTS}
    if abs(r[0.0]) < 1e-6:
        raise RecordError(f"zero response at the nominal close ({r[0.0]:.3g} V)")
    out = {"response_mv": 1e3 * r[0.0]}
    out.update({f"close_{plans.shift_name(s)}_pct": 100.0 * (r[s] / r[0.0] - 1.0)
                for s in plans.CLOSE_SHIFTS if s != 0.0})
    return out


# an 8-chip code on the template, the echo's code shifted by one PRF period: the chip products
# sum to zero, so with equal weights the long capture reads zero
CODE = (1, 1, 1, -1, 1, -1, -1, 1)


def weights(d):
    """Each pulse's share of the held long-range result (in-phase minus anti-phase with the
    echo in that window alone, mV), and the sidelobe that they give the shifted 8-chip code
    (% of the aligned code's result)."""
    w = {}
    for name, plan in plans.PLANS.items():
        if name.startswith("weights_"):
            v = checked(read(d / f"{name}.txt", TRACES), plan)
            for c in plan:
                if c.name.startswith("in_"):
                    j = c.name[3:]
                    w[int(j)] = 1e3 * (v[f"in_{j}"] - v[f"anti_{j}"])
    if sorted(w) != list(range(1, 9)):
        raise RecordError(f"pulse weights found for {sorted(w)}, not 1 to 8")
    weight = [w[j] for j in range(1, 9)]
    products = [CODE[j] * CODE[j - 1] for j in range(8)]
    out = {f"weight_{j}_mv": w[j] for j in range(1, 9)}
    out["weights_sum_mv"] = sum(weight)
    out["sidelobe_pct"] = 100.0 * sum(x * p for x, p in zip(weight, products)) / sum(weight)
    return out


def b2b(d):
    v = checked(read(d / "b2b.txt", TRACES), plans.PLANS["b2b"])
    scale = v["fresh_in"] - v["anti"]
    return {"b2b_pct": 100.0 * (v["b2b_in"] - v["fresh_in"]) / scale}


BENCHES = {f.__name__: f for f in (capture, feedthrough, s11, wakeup, pdcurrent, longrange,
                                    linearity, window, weights, b2b)}


def report(bench, rundir):
    """Print the figures of bench from the records in rundir; 1, printing none, on a fault."""
    try:
        figures = BENCHES[bench](Path(rundir))
    except (RecordError, ValueError, KeyError) as exc:
        print(f"meas.post {bench}: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.post {{{','.join(BENCHES)}}} [RUNDIR]", file=sys.stderr)
        return 2
    rundir = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(rundir) or not rundir.is_dir():
        print(f"meas.post: no run folder ({rundir!s})", file=sys.stderr)
        return 2
    return report(argv[1], rundir)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
