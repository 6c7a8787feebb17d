"""Known answers, orderings and garbled records for meas/ (specification section 8)."""
import math
import random
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import extract, plans, post, stimulus, timing
from meas.records import RecordError, read

CASES = Path(__file__).parent / "cases"


def write(path, columns):
    """Write a wrdata-like record: columns is [(name, array)], the scale first."""
    names = [n for n, _ in columns]
    rows = np.column_stack([c for _, c in columns])
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def capture_record(path, v_read, n_windows=3, en_windows=(0,), vdd=1.8, k_first=0, rng="short"):
    """A synthetic top-level record: OUT steps to v_read before the readout, WIN recurs."""
    t_end = timing.readout(k_first, rng)[1] + 5.0
    t = np.arange(0.0, t_end, 0.05)
    out = np.where(t < timing.readout(k_first, rng)[0] - 50.0, 0.9, v_read)
    win = np.zeros_like(t)
    en = np.zeros_like(t)
    for k in range(n_windows + 20):
        t0 = timing.window_open(k)
        inside = (t >= t0) & (t <= t0 + timing.WIDTH)
        win[inside] = vdd
    for k in en_windows:
        t0 = timing.window_open(k)
        en[(t >= t0 - 10.0) & (t <= t0 + 20.0)] = vdd
    rst = np.where((t >= 40.0) & (t <= 80.0), vdd, 0.0)
    return write(path, [("time", t * 1e-9), ("out", out), ("win", win), ("en", en), ("rst", rst)])


# ---- records -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt", "no_header.txt", "truncated.txt",
                                  "nan.txt", "not_a_number.txt", "unsorted.txt"])
def test_garbled_records_raise(name):
    with pytest.raises(RecordError):
        read(CASES / name, ("out",))


def test_missing_column_raises():
    with pytest.raises(RecordError, match="missing column"):
        read(CASES / "missing_column.txt", ("out",))


def test_missing_file_raises(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read(tmp_path / "absent.txt")


def test_repeated_time_stamp_is_kept_and_weighs_nothing(tmp_path):
    p = tmp_path / "rep.txt"
    p.write_text("time out\n0 1\n1e-9 1\n1e-9 3\n2e-9 3\n")
    rec = read(p, ("out",))
    assert extract.mean_over(rec["time"], rec["out"], 0.0, 2e-9) == pytest.approx(2.0)


def test_complex_columns_join(tmp_path):
    p = tmp_path / "ac.txt"
    p.write_text("frequency vpin vpin ipin ipin\n1e9 1 2 0.5 0\n2e9 3 4 0 1\n")
    rec = read(p, ("vpin", "ipin"))
    assert rec["vpin"][0] == 1 + 2j and rec["ipin"][1] == 1j
    assert list(rec["frequency"]) == [1e9, 2e9]


# ---- averaging and response ---------------------------------------------------------------

def test_mean_over_ramp_is_exact():
    t = np.linspace(0.0, 10e-9, 11)
    v = 2.0 * t / 1e-9
    assert extract.mean_over(t, v, 2.5e-9, 7.5e-9) == pytest.approx(10.0)


def test_mean_over_outside_record_raises():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(RecordError):
        extract.mean_over(t, t, 5e-9, 11e-9)


def test_response_known_answer_and_both_orderings_of_runs(tmp_path):
    rin = read(capture_record(tmp_path / "in.txt", 0.950))
    ranti = read(capture_record(tmp_path / "anti.txt", 0.930))
    assert extract.response_mv(rin, ranti) == pytest.approx(20.0, abs=1e-9)
    # swapped runs give the negated figure, never its magnitude (review finding R5)
    assert extract.response_mv(ranti, rin) == pytest.approx(-20.0, abs=1e-9)


def test_windows_passed_counts_one_and_eight(tmp_path):
    short = read(capture_record(tmp_path / "s.txt", 0.95, en_windows=(0,)))
    assert extract.windows_passed(short, 1.8) == 1
    long = read(capture_record(tmp_path / "l.txt", 0.95, en_windows=range(8), rng="long"))
    assert extract.windows_passed(long, 1.8) == 8
    leak = read(capture_record(tmp_path / "x.txt", 0.95, en_windows=(0, 1)))
    assert extract.windows_passed(leak, 1.8) == 2


def test_power_known_answer():
    t = np.linspace(0.0, 100e-9, 101)
    rec = {"time": t, "vdd": np.full_like(t, 1.8), "ivdd": np.full_like(t, -1e-3),
           "vref": np.full_like(t, 0.9), "ivref": np.full_like(t, 1e-6),
           "iref": np.full_like(t, 0.7)}
    # 1.8 mW from VDD, VREF sinks 0.9 uW, IREF delivers 7 uW
    assert extract.power_mw(rec, 10.0, 90.0, 10e-6) == pytest.approx(1.8 - 0.9e-3 + 7e-3)


# ---- power-down current (review finding R5) ------------------------------------------------

def test_pd_current_of_known_leaky_record():
    t = np.linspace(0.0, 3e-6, 301)
    rec = {"time": t, "ivdd": np.full_like(t, -50e-6), "ivref": np.full_like(t, -0.3e-6)}
    assert extract.pd_current_ua(rec, 1100.0, 2100.0) == pytest.approx(50.3)


def test_pd_current_wrong_sign_raises():
    t = np.linspace(0.0, 3e-6, 301)
    rec = {"time": t, "ivdd": np.full_like(t, +50e-6), "ivref": np.zeros_like(t)}
    with pytest.raises(RecordError, match="sign"):
        extract.pd_current_ua(rec, 1100.0, 2100.0)


# ---- feedthrough ---------------------------------------------------------------------------

def test_feedthrough_known_answer():
    assert extract.feedthrough_pct(0.960, 0.903, 0.900) == pytest.approx(5.0)
    assert extract.feedthrough_pct(0.960, 0.897, 0.900) == pytest.approx(-5.0)
    with pytest.raises(ValueError):
        extract.feedthrough_pct(0.9, 0.91, 0.9)


# ---- wake-up -------------------------------------------------------------------------------

def settling(d, tau=60.0):
    return 15.0 * (1.0 - math.exp(-d / tau))


def test_wake_known_answer_and_any_order():
    grid = [25.0 * i for i in range(1, 81)]
    responses = {d: settling(d) for d in grid}
    # within 1% of 15 mV (settled at 2 us) from d = -60 ln(0.01) = 276.3 ns on: grid point 300
    assert extract.wake_ns(responses) == 300.0
    shuffled = list(responses.items())
    random.Random(1).shuffle(shuffled)
    assert extract.wake_ns(dict(shuffled)) == 300.0
    assert extract.wake_ns(dict(reversed(list(responses.items())))) == 300.0


def test_wake_late_glitch_moves_the_figure():
    grid = [25.0 * i for i in range(1, 81)]
    responses = {d: settling(d) for d in grid}
    responses[1000.0] = 14.0  # a capture far from settled after the circuit seemed awake
    assert extract.wake_ns(responses) == 1025.0


def test_wake_gap_and_missing_reference_raise():
    grid = [25.0 * i for i in range(1, 81)]
    responses = {d: settling(d) for d in grid}
    gap = dict(responses)
    del gap[500.0]
    with pytest.raises(RecordError, match="gap"):
        extract.wake_ns(gap)
    noref = dict(responses)
    del noref[2000.0]
    with pytest.raises(RecordError, match="reference"):
        extract.wake_ns(noref)


def test_wake_plan_fills_the_grid():
    ds = sorted(d for d0 in timing.WAKE_CLASSES for d, _ in timing.wake_captures(d0))
    assert ds == [25.0 * i for i in range(1, 81)]
    for d0 in timing.WAKE_CLASSES:
        caps = timing.wake_captures(d0)
        for (d1, k1), (d2, k2) in zip(caps, caps[1:]):
            # each capture is read before the next capture's RST rises
            read_end = timing.readout(k1, "short")[1]
            next_rst_rise = timing.rst_fall(k2) - timing.RST_HIGH
            assert read_end < next_rst_rise
        for d, k in caps:
            assert timing.window_open(k) - timing.wake_pd_fall(d0) == d


# ---- S11 -----------------------------------------------------------------------------------

def test_s11_known_answers():
    f = np.linspace(4.0e9, 4.7e9, 71)
    assert extract.s11_db(f, np.full(f.shape, 100.0 + 0j)) == pytest.approx(20 * math.log10(1 / 3))
    assert extract.s11_db(f, np.full(f.shape, 25.0 + 0j)) == pytest.approx(20 * math.log10(1 / 3))
    # 50 ohm with 0.3 pF in parallel: worst at the top of the band
    z = 1.0 / (1.0 / 50.0 + 2j * np.pi * f * 0.3e-12)
    y = 2j * np.pi * 4.61e9 * 0.3e-12 * 50.0
    expected = 20 * math.log10(abs(-y / (2.0 + y)))
    assert extract.s11_db(f, z) == pytest.approx(expected, abs=0.05)


def test_s11_either_order_of_the_sweep_gives_one_figure():
    """Review finding L5: a descending sweep was refused as not covering the band."""
    f = np.linspace(4.0e9, 4.7e9, 71)
    z = 1.0 / (1.0 / 50.0 + 2j * np.pi * f * 0.3e-12)
    up = extract.s11_db(f, z)
    assert extract.s11_db(f[::-1], z[::-1]) == up
    shuffled = np.random.default_rng(7).permutation(len(f))
    assert extract.s11_db(f[shuffled], z[shuffled]) == up


def test_s11_repeated_frequency_raises():
    f = np.linspace(4.0e9, 4.7e9, 71)
    f[10] = f[9]
    with pytest.raises(RecordError, match="twice"):
        extract.s11_db(f, np.full(f.shape, 50.0 + 0j))


def test_s11_descending_sweep_short_of_the_band_raises():
    f = np.linspace(4.7e9, 4.2e9, 51)
    with pytest.raises(RecordError, match="cover"):
        extract.s11_db(f, np.full(f.shape, 50.0 + 0j))


def test_s11_band_not_covered_raises():
    f = np.linspace(4.2e9, 4.7e9, 51)
    with pytest.raises(RecordError, match="cover"):
        extract.s11_db(f, np.full(f.shape, 50.0 + 0j))


# ---- plans and post scripts -------------------------------------------------------------

def plan_record(path, plan, reads, vdd=1.8, extra=()):
    """A synthetic one-transient record of a plan: OUT steps to reads[name] 50 ns before each
    capture's readout and back to 0.9 V at its next RST; WIN recurs; EN follows the plan."""
    t = np.arange(0.0, plans.t_stop(plan), 0.1)
    out = np.full_like(t, 0.9)
    win = np.zeros_like(t)
    en = np.zeros_like(t)
    rst = np.zeros_like(t)
    for k in range(int(t[-1] // timing.PRF) + 1):
        t0 = timing.window_open(k)
        win[(t >= t0) & (t <= t0 + timing.WIDTH)] = vdd
    for c in plan:
        t_fall = timing.rst_fall(c.k)
        rst[(t >= t_fall - timing.RST_HIGH) & (t < t_fall)] = vdd
        last = timing.window_open(c.k + timing.COUNTS[c.rng] - 1) + 65.0
        en[(t >= t_fall) & (t < last)] = vdd
        r0 = timing.readout(c.k, c.rng)[0]
        out[(t >= r0 - 50.0) & (t <= plans.read_end(c) + 0.5)] = reads[c.name]
    cols = [("time", t * 1e-9), ("out", out), ("win", win), ("en", en), ("rst", rst)]
    cols += [(name, np.full_like(t, value)) for name, value in extra]
    return write(path, cols)


def test_plans_read_each_capture_before_the_next_reset():
    for plan in plans.PLANS.values():
        plans.check(plan)
    bad = [plans.Capture("a", 0, "short", 1, 1), plans.Capture("b", 2, "short", -1, 1)]
    with pytest.raises(ValueError, match="before"):
        plans.check(bad)


def post_capture(tmp_path, monkeypatch, capsys, v_in, v_anti):
    """Run the capture post script on a synthetic record; return what it printed."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    monkeypatch.setenv("SIGNOFF_IREF_UA", "10")
    extra = (("vdd", 1.8), ("ivdd", -1e-3), ("vref", 0.9), ("ivref", 0.0), ("iref", 0.7))
    plan_record(tmp_path / "capture.txt", plans.PLANS["capture"],
                {"in": v_in, "anti": v_anti, "quiet": 0.88}, extra=extra)
    assert post.main(["post", "capture", str(tmp_path)]) == 0
    return capsys.readouterr().out


def test_post_capture_prints_figures(tmp_path, monkeypatch, capsys):
    out = post_capture(tmp_path, monkeypatch, capsys, 0.95, 0.93)
    assert "response_mv = 20" in out and "windows_short = 1" in out and "power_mw = 1.80" in out
    # quiet readout 0.88 V against VREF 0.9 V; the nearest edge of 0.25..1.55 V is 0.63 V away
    assert "quiet_offset_mv = -20" in out and "out_margin_mv = 600" in out


def test_post_capture_order_of_runs_keeps_the_sign(tmp_path, monkeypatch, capsys):
    assert "response_mv = -20" in post_capture(tmp_path, monkeypatch, capsys, 0.93, 0.95)


def test_post_capture_vref_load_known_answer(tmp_path, monkeypatch, capsys):
    post_capture(tmp_path, monkeypatch, capsys, 0.95, 0.93)
    path = tmp_path / "capture.txt"
    rec = read(path)
    t = rec["time"] * 1e9
    plan = plans.PLANS["capture"]
    ivref = np.where(t < timing.rst_fall(0) - timing.RST_HIGH, 20e-6, 0.0)
    for name, i in (("in", 2e-6), ("anti", -3e-6), ("quiet", -0.5e-6)):
        t0, t1 = timing.readout(post.by_name(plan, name).k, "short")
        ivref[(t >= t0 - 1.0) & (t <= t1 + 1.0)] = i
    write(path, [("time", rec["time"]), *[(n, rec[n]) for n in rec if n not in ("time", "scale", "ivref")],
                 ("ivref", ivref)])
    figures = post.capture(tmp_path)
    assert figures["vref_start_ua"] == pytest.approx(20.0)
    assert figures["vref_rest_ua"] == pytest.approx(0.5)
    # the larger of the two readouts, whatever its sign
    assert figures["vref_read_ua"] == pytest.approx(3.0)


@pytest.mark.parametrize("bench", ["capture", "longrange"])
def test_post_refuses_a_second_window_in_the_anti_phase_capture(tmp_path, monkeypatch, capsys,
                                                                bench):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    monkeypatch.setenv("SIGNOFF_IREF_UA", "10")
    plan = plans.PLANS[bench]
    anti = next(c for c in plan if c.name.endswith("anti") and c.rng == "short")
    reads = {c.name: 0.9 + 0.01 * (c.echo or 0.0) for c in plan}
    extra = (("vdd", 1.8), ("ivdd", -1e-3), ("vref", 0.9), ("ivref", 0.0), ("iref", 0.7))
    path = plan_record(tmp_path / f"{bench}.txt", plan, reads, extra=extra)
    assert post.main(["post", bench, str(tmp_path)]) == 0
    capsys.readouterr()
    rec = read(path)
    t = rec["time"] * 1e9
    en = rec["en"].copy()
    t0 = timing.window_open(anti.k + 1)
    en[(t >= t0 - 10.0) & (t <= t0 + 20.0)] = 1.8
    write(path, [("time", rec["time"]), *[(n, en if n == "en" else rec[n])
                                          for n in rec if n not in ("time", "scale")]])
    assert post.main(["post", bench, str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert " = " not in printed.out and f"capture {anti.name}: EN passed 2 windows" in printed.err


def test_post_longrange_known_answers(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    plan = plans.PLANS["longrange"]
    path = plan_record(tmp_path / "longrange.txt", plan,
                       {"short_in": 0.915, "short_anti": 0.885, "long_in": 0.9165,
                        "long_anti": 0.8835})
    figures = post.longrange(tmp_path)
    assert figures["long_short_pct"] == pytest.approx(10.0)
    assert figures["droop_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["windows_long"] == 8
    # a droop: the long captures lose 10% of their offset from 0.9 V by the hold readout
    rec = read(path)
    t = rec["time"] * 1e9
    out = rec["out"].copy()
    for c in plan:
        if c.hold:
            late = timing.readout(c.k, c.rng)[0] + c.hold
            out[(t >= late - 10.0) & (t <= plans.read_end(c) + 0.5)] = 0.9 + 0.9 * (
                {"long_in": 0.0165, "long_anti": -0.0165}[c.name])
    write(path, [("time", rec["time"]), ("out", out), ("win", rec["win"]), ("en", rec["en"]),
                 ("rst", rec["rst"])])
    assert post.longrange(tmp_path)["droop_pct"] == pytest.approx(10.0)


def test_post_wakeup_from_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for d0 in timing.WAKE_CLASSES:
        for pol, tag in ((1, "in"), (-1, "anti")):
            plan = plans.wake_plan(d0, pol)
            reads = {c.name: 0.9 + pol * 0.5e-3 * settling(float(c.name.split("_")[1]))
                     for c in plan}
            # 1 uA either way once settled; 50 uA where PD falls 65 ns before the first RST,
            # the amplifier's start, which is not the settled load
            i_vref = 50e-6 if d0 == 125.0 else 1e-6 * pol
            plan_record(tmp_path / f"wake_{int(d0):03d}_{tag}.txt", plan, reads,
                        extra=(("ivref", i_vref),))
    figures = post.wakeup(tmp_path)
    assert figures["wake_ns"] == 300.0
    # 375 ns spacing: read at window + 125 + WIDTH + 105 ns, next RST rises at window + 315 ns
    # (the record's 0.1 ns step puts RST's 50 % point 0.05 ns early)
    assert figures["read_margin_ns"] == pytest.approx(315.0 - 230.0 - timing.WIDTH - 0.05)
    assert figures["settled_mv"] == pytest.approx(15.0 * (1 - math.exp(-2000 / 60)), rel=1e-9)
    # OUT at 0.9 V from PD's fall to the first RST: 650 mV inside 0.25 to 1.55 V; 1 uA either way
    assert figures["pre_rst_margin_mv"] == pytest.approx(650.0)
    assert figures["vref_pre_rst_ua"] == pytest.approx(1.0)
    # OUT railed at 1.715 V after PD's fall in the latest class, before its first RST
    d0 = timing.WAKE_CLASSES[-1]
    path = tmp_path / f"wake_{int(d0):03d}_in.txt"
    rec = read(path)
    t = rec["time"] * 1e9
    out = rec["out"].copy()
    out[(t > timing.wake_pd_fall(d0) + 50.0) & (t < timing.wake_pd_fall(d0) + 60.0)] = 1.715
    write(path, [("time", rec["time"]), *[(n, out if n == "out" else rec[n])
                                          for n in rec if n not in ("time", "scale")]])
    assert post.wakeup(tmp_path)["pre_rst_margin_mv"] == pytest.approx(-165.0)


def test_span_margin_refuses_an_empty_span():
    rec = {"time": np.array([0.0, 1e-9]), "out": np.array([0.9, 0.9])}
    assert extract.span_margin_mv(rec, 0.0, 1.0, 1.8) == pytest.approx(650.0)
    with pytest.raises(RecordError, match="no sample"):
        extract.span_margin_mv(rec, 5.0, 6.0, 1.8)


def test_read_margin_comes_from_the_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    plan = plans.wake_plan(timing.WAKE_CLASSES[0], 1)
    rec = read(plan_record(tmp_path / "w.txt", plan, {c.name: 0.9 for c in plan}))
    nominal = post.read_margin(rec, plan)
    # a host that raises the second capture's RST 30 ns early: the margin falls by 30 ns
    t = rec["time"] * 1e9
    second = timing.rst_fall(plan[1].k) - timing.RST_HIGH
    rst = rec["rst"].copy()
    rst[(t >= second - 30.0) & (t < second)] = 1.8
    assert post.read_margin({**rec, "rst": rst}, plan) == pytest.approx(nominal - 30.0, abs=0.2)
    # a capture whose RST never rose: refused
    rst[(t >= second - 30.0) & (t < second + timing.RST_HIGH)] = 0.0
    with pytest.raises(RecordError, match="RST rose"):
        post.read_margin({**rec, "rst": rst}, plan)


def test_rises_known_answer_and_none():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert extract.rises(t, np.array([0.0, 1.0, 0.0, 0.0, 2.0]), 0.5) == [0.5, 3.25]
    assert extract.rises(t, np.zeros(5), 0.5) == []


def window_reads(responses):
    return {f"{tag}_{plans.shift_name(s)}": 0.9 + sign * responses[s] / 2
            for s in plans.CLOSE_SHIFTS for tag, sign in (("in", 1), ("anti", -1))}


def test_post_window_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    r = {-1.0: 0.018, -0.3: 0.0198, 0.0: 0.02, 0.3: 0.0196, 1.0: 0.017}
    plan_record(tmp_path / "window.txt", plans.PLANS["window"], window_reads(r))
    figures = post.window(tmp_path)
    assert figures["response_mv"] == pytest.approx(20.0)
    assert figures["close_m1_pct"] == pytest.approx(-10.0)
    assert figures["close_m0p3_pct"] == pytest.approx(-1.0)
    assert figures["close_p0p3_pct"] == pytest.approx(-2.0)
    assert figures["close_p1_pct"] == pytest.approx(-15.0)


def test_post_window_refuses_a_zero_response(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    r = {s: 0.0 for s in plans.CLOSE_SHIFTS}
    plan_record(tmp_path / "window.txt", plans.PLANS["window"], window_reads(r))
    with pytest.raises(RecordError, match="zero"):
        post.window(tmp_path)


def write_weights(folder, weights_mv):
    for name, plan in plans.PLANS.items():
        if name.startswith("weights_"):
            reads = {}
            for c in plan:
                w = weights_mv[c.only] * 1e-3
                reads[c.name] = 0.9 + (w / 2 if c.name.startswith("in_") else -w / 2)
            plan_record(folder / f"{name}.txt", plan, reads)


def test_post_weights_known_answer_both_orders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_weights(tmp_path, [1, 2, 3, 4, 5, 6, 7, 8])
    figures = post.weights(tmp_path)
    assert [figures[f"weight_{j}_mv"] for j in range(1, 9)] == pytest.approx(range(1, 9))
    assert figures["weights_sum_mv"] == pytest.approx(36.0)
    # chip products of the shifted code: + + + - - - + -, so (1 + 2 + 3 - 4 - 5 - 6 + 7 - 8) / 36
    assert figures["sidelobe_pct"] == pytest.approx(-1000.0 / 36.0)
    write_weights(tmp_path, [8, 7, 6, 5, 4, 3, 2, 1])
    assert post.weights(tmp_path)["sidelobe_pct"] == pytest.approx(100.0 * (8 + 7 + 6 - 5 - 4 - 3 + 2 - 1) / 36.0)
    # equal weights: the code's chip products cancel
    write_weights(tmp_path, [2] * 8)
    assert post.weights(tmp_path)["sidelobe_pct"] == pytest.approx(0.0, abs=1e-9)


def test_post_weights_refuses_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_weights(tmp_path, [1] * 8)
    (tmp_path / "weights_4.txt").unlink()
    with pytest.raises(RecordError):
        post.weights(tmp_path)


FT_READS = {"in": 0.96, "tmpl": 0.903, "quiet": 0.9, "anti": 0.84, "quiet_long": 0.95}


def test_post_feedthrough_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    plan_record(tmp_path / "feedthrough.txt", plans.PLANS["feedthrough"], FT_READS)
    figures = post.feedthrough(tmp_path)
    assert figures["feedthrough_pct"] == pytest.approx(5.0)
    # review findings L4 and L1: the sample's response, the quiet offsets of both ranges and
    # the least distance to the linear range 0.25..1.55 V (the anti readout, 0.59 V from 0.25)
    assert figures["response_mv"] == pytest.approx(120.0)
    assert figures["quiet_offset_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["quiet_long_offset_mv"] == pytest.approx(50.0)
    assert figures["out_margin_mv"] == pytest.approx(590.0)


def test_out_margin_is_negative_outside_the_linear_range():
    assert extract.out_margin_mv({"a": 0.2, "b": 0.9}, 1.8) == pytest.approx(-50.0)
    assert extract.out_margin_mv({"a": 1.6}, 1.8) == pytest.approx(-50.0)
    with pytest.raises(RecordError):
        extract.out_margin_mv({}, 1.8)


def test_post_feedthrough_without_en_prints_no_figure(tmp_path, monkeypatch, capsys):
    """A sequencer that never armed leaves OUT at its pedestal: no figure from that noise."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    path = plan_record(tmp_path / "feedthrough.txt", plans.PLANS["feedthrough"],
                       {"in": 0.9001, "tmpl": 0.9002, "quiet": 0.9, "anti": 0.8999,
                        "quiet_long": 0.9})
    rec = read(path)
    write(path, [("time", rec["time"]), ("out", rec["out"]), ("win", rec["win"]),
                 ("en", np.zeros_like(rec["en"])), ("rst", rec["rst"])])
    assert post.main(["post", "feedthrough", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_post_missing_record_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_IREF_UA", "10")
    assert post.main(["post", "capture", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_post_pdcurrent_wrong_sign_prints_no_figure(tmp_path, capsys):
    t = np.linspace(0.0, 2200e-9, 2201)
    write(tmp_path / "pdcurrent.txt", [("time", t), ("ivdd", np.full_like(t, 5e-6)),
                                       ("ivref", np.zeros_like(t))])
    assert post.main(["post", "pdcurrent", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


# ---- stimulus ------------------------------------------------------------------------------

def test_pulse_shape():
    pts = stimulus.pulse(0, 0.05)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert len(pts) == 429 and np.allclose(np.diff(t), stimulus.STEP)
    assert v[0] == 0.0 and v[-1] == 0.0
    apex = np.argmin(abs(t - timing.apex(0)))
    assert v[apex] == pytest.approx(0.05)
    # the integral of the squared envelope is BASE/3 = 1.43 ns (architecture section 4)
    env = np.maximum(0.0, 1.0 - abs(t - timing.apex(0)) / (timing.BASE / 2))
    assert np.trapezoid(env ** 2, t) == pytest.approx(1.4267, abs=1e-3)


def test_shift_names():
    assert [plans.shift_name(x) for x in plans.CLOSE_SHIFTS] == ["m1", "m0p3", "0", "p0p3", "p1"]


def test_echo_in_one_window_and_shifted_closes():
    plan = plans.weights_plan((2,))
    echo, tmpl = stimulus.gains_of(plan)
    k = plan[0].k
    assert [echo[k + j] for j in range(9)] == [0, 0, 1, 0, 0, 0, 0, 0, 0]
    assert all(tmpl[k + j] == 1 for j in range(9))
    shifted = [plans.Capture("a", 2, "short", 1, 1, shift=-0.5)]
    levels = stimulus.window_levels(shifted, 800.0)
    closes = [t for (t, v), (_, w) in zip(levels, levels[1:]) if v == 1 and w == 0]
    widths = [closes[k] + timing.EDGE / 2 - timing.window_open(k) for k in range(len(closes))]
    assert widths[0] == pytest.approx(timing.WIDTH)
    assert widths[2] == pytest.approx(timing.WIDTH - 0.5)   # the capture's window
    assert widths[3] == pytest.approx(timing.WIDTH - 0.5)   # and its first uncaptured one
    assert widths[4] == pytest.approx(timing.WIDTH)


def test_gains_refuse_a_window_in_two_captures():
    with pytest.raises(ValueError):
        stimulus.gains_of([plans.Capture("a", 0, "short", 1, 1), plans.Capture("b", 1, "short", 1, 1)])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_ngspice_reads_the_written_sources(tmp_path):
    stimulus.write_all(tmp_path)
    deck = tmp_path / "t.sp"
    deck.write_text(f"""stimulus read-back
.param vdd=1.8
.include {tmp_path}/b2b.inc
R1 e_pwl 0 1k
R2 rst_s 0 1k
R3 rng_s 0 1k
R4 pd_s 0 1k
R5 t_pwl 0 1k
.control
tran 10p 2600n
meas tran vmax max v(e_pwl) from=100n to=110n
meas tran vmin min v(e_pwl) from=1350n to=1360n
meas tran tmax max v(t_pwl) from=100n to=110n
meas tran trst when v(rst_s)=0.9 fall=2
meas tran rng max v(rng_s)
.endc
.end
""")
    res = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert res.returncode == 0, res.stderr
    values = {ln.split()[0]: float(ln.split()[2]) for ln in res.stdout.splitlines()
              if ln.split() and ln.split()[0] in ("vmax", "vmin", "tmax", "trst", "rng")}
    assert values["vmax"] == pytest.approx(0.05, rel=1e-3)   # window 0: in-phase echo, 50 mV EMF
    assert values["vmin"] == pytest.approx(-0.05, rel=1e-3)  # window 10: anti-phase
    assert values["tmax"] == pytest.approx(0.2, rel=1e-3)    # template, 200 mV EMF
    assert values["trst"] == pytest.approx(1330e-9, abs=1e-12)  # 20 ns before window 10
    assert values["rng"] == pytest.approx(1.8)               # long range
