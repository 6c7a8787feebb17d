"""Known answers of the model's equations (model/correlator.py, model/detection.py) and the
refusal of garbled or missing block results (model/blocks.py, model/decks.py)."""
import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.stats import norm

from meas import stimulus, timing
from model import bench, blocks, decks, detection
from model import correlator as mc

CASES = Path(__file__).parent / "cases"
W = 5.58e-9


def simple_params(**kw):
    """A plain two-node capture: Norton at Z (175 ohm, 0.2 pF), a rectangular window of
    560 ohm with 1 ps edges, 5 pF at B, no pedestal, leakage or compression; ideal readout."""
    g_on = 1.0 / 560.0
    g_t = np.array([-2e-9, -1e-12, 0.0, W, W + 1e-12, W + 3e-9])
    g_w = np.array([1e-12, 1e-12, g_on, g_on, 1e-12, 1e-12])
    f = np.logspace(3, np.log10(2e10), 50)
    base = dict(freqs=np.array([4.09e9, 4.35e9, 4.61e9]), k_gain=np.array([7.0, 7.0, 7.0]) + 0j,
                a2_ref=0.1, a2_min=0.01, a2_max=0.1, c_comp=0j, kappa_t=0.0, g_z=1 / 175.0,
                g_z2=0.0, c_zm=0.2e-12, v_z0=0.0, g_t=g_t, g_w=g_w, g_w_long=g_w, width_g=W, width_max=40e-9,
                r_s=530.0, r_on=30.0, c_zsw=0.0,
                c_ch=0.0, c_b=5e-12, c_long=40e-12, g_range=0.03, k_close=0.0, rst_step=0.0,
                open_step=0.0, close_step=0.0, q_open=0.0, i_leak=0.0, g_leak=0.0, gain=4.0,
                offset=0.0, f3db=1e12, noise_f=f, s_i=np.full_like(f, 1e-22), s_v=1e-17,
                reset_v2=0.0, amp_f=f, s_o=np.full_like(f, 1e-30))
    base.update(kw)
    return mc.Params(**base)


# ---------------------------------------------------------------- section 4's known answers

def test_triangle_energy_is_1p43_ns():
    assert mc.triangle_energy() == pytest.approx(1.4267e-9, rel=1e-4)


@pytest.mark.parametrize("tau, per_am_mv", [(3.5e-9, 2.07), (3.0e-9, 2.16), (5.0e-9, 1.77)])
def test_section4_response_per_volt_of_am(tau, per_am_mv):
    assert 1e3 * mc.section4_response(1.0, tau) == pytest.approx(per_am_mv, abs=0.005)


def test_section4_am_7p5_gives_15_mv():
    assert 1e3 * mc.section4_response(7.5, 3.5e-9) == pytest.approx(15.5, abs=0.1)


# ---------------------------------------------------------------- the capture's equations

def test_plain_rc_step_against_the_matrix_exponential():
    p = simple_params()
    w = mc.Window(10e-9, W)
    t = mc.grid(w, dt=1e-12)
    i0 = 20e-6
    i_n = np.where(t >= w.t_open, i0, 0.0)
    _, before, _ = mc.capture(p, t, i_n, [w], 0.0, nonlinear=False)
    g = 1.0 / 560.0
    c = np.diag([p.c_z, p.c_b])
    a = np.array([[-p.g_z - g, g], [g, -g]])
    m = np.linalg.solve(c, a)
    x = (expm(m * W) - np.eye(2)) @ np.linalg.solve(m, np.linalg.solve(c, [i0, 0.0]))
    assert before[0] == pytest.approx(x[1], rel=3e-3)


def test_single_pole_limit_of_a_long_window():
    """With Z's capacitance small, B settles to I_N R_Z: the DC answer."""
    p = simple_params(c_zm=0.05e-12, width_g=60e-9,
                      g_t=np.array([-2e-9, -1e-12, 0.0, 60e-9, 60e-9 + 1e-12, 63e-9]))
    w = mc.Window(10e-9, 60e-9)
    t = mc.grid(w, dt=5e-12)
    _, before, _ = mc.capture(p, t, np.full_like(t, 10e-6), [w], 0.0, nonlinear=False)
    assert before[0] == pytest.approx(10e-6 * 175.0, rel=1e-3)


def test_adjoint_weights_match_the_direct_response():
    p = simple_params(k_close=0.02)
    w = mc.Window(10e-9, W)
    t, h_i, _, _ = mc.window_transfer(p, w, dt=5e-12)
    m = 700
    i_n = np.zeros_like(t)
    i_n[m] = 1e-3
    v_b, _, _ = mc.capture(p, t, i_n, [w], 0.0, nonlinear=False)
    assert v_b == pytest.approx(1e-3 * h_i[m], rel=1e-6)


def test_passive_network_settles_to_kt_over_c():
    """The noise of R_Z (4kT G_Z) and of the window path (4kT R) through a long window leave
    kT/C_B at B, the equilibrium of a passive RC network."""
    kt = mc.K_BOLTZMANN * 300.15
    f = np.logspace(3, np.log10(2e10), 50)
    t_w = 40e-9
    p = simple_params(width_g=t_w, g_t=np.array([-2e-9, -1e-12, 0.0, t_w, t_w + 1e-12, t_w + 3e-9]),
                      s_i=np.full_like(f, 4 * kt / 175.0), s_v=4 * kt * 560.0)
    v = mc.capture_noise(p, mc.Window(10e-9, t_w), dt=5e-12)
    assert v["mult"] + v["switch"] == pytest.approx(kt / p.c_b, rel=0.02)
    assert v["decay"] < 1e-3


def test_readout_of_a_settled_amp_is_offset_plus_gain():
    p = simple_params(offset=-3e-3, gain=3.96)
    assert mc.readout(p, 1e-3, 200e-9) == pytest.approx(-3e-3 + 3.96e-3, rel=1e-9)


def test_droop_without_leakage_holds():
    assert mc.droop(simple_params(), 2e-3, 1e-6) == 2e-3


# ---------------------------------------------------------------- the multiplier

def test_filter_with_unit_gain_leaves_the_echo():
    p = simple_params(k_gain=np.ones(3) + 0j)
    t = np.arange(0, 20e-9, 2.5e-12)
    echo = mc.pulse(t, 8e-9, 4.28e-9, 4.35e9, 0.025)
    assert np.allclose(mc.filtered_echo(p, 2.5e-12, echo), echo, atol=1e-12)


@pytest.mark.parametrize("phase", [0.0, math.pi / 3, math.pi / 2, math.pi])
def test_multiplier_current_of_continuous_sines(phase):
    """Mean I_N = G_Z A_m (a1 a2 / 2) cos(phase) for a real conversion gain A_m."""
    p = simple_params()
    dt = 2.5e-12
    t = np.arange(0, 200 / 4.35e9, dt)
    echo = 0.025 * np.cos(2 * np.pi * 4.35e9 * t + phase)
    tmpl = 0.100 * np.cos(2 * np.pi * 4.35e9 * t)
    i_n = mc.multiplier_current(p, dt, echo, tmpl)
    mid = slice(len(t) // 4, 3 * len(t) // 4)
    expected = p.g_z * 7.0 * 0.025 * 0.100 / 2 * math.cos(phase)
    assert np.mean(i_n[mid]) == pytest.approx(expected, abs=1e-3 * abs(p.g_z * 7 * 1.25e-3))


def test_quadrature_gain_turns_the_phase():
    """K = j A: an echo 90 degrees behind the template gives the in-phase current."""
    p = simple_params(k_gain=np.full(3, 7.0j))
    dt = 2.5e-12
    t = np.arange(0, 200 / 4.35e9, dt)
    echo = 0.025 * np.cos(2 * np.pi * 4.35e9 * t - math.pi / 2)
    tmpl = 0.100 * np.cos(2 * np.pi * 4.35e9 * t)
    i_n = mc.multiplier_current(p, dt, echo, tmpl)
    mid = slice(len(t) // 4, 3 * len(t) // 4)
    assert np.mean(i_n[mid]) == pytest.approx(p.g_z * 7.0 * 1.25e-3, rel=1e-3)


def test_compression_is_one_at_the_reference_amplitude():
    p = simple_params(c_comp=10.0 - 1.0j)
    assert mc.compression(p, 0.1) == pytest.approx(1.0)
    assert abs(mc.compression(p, 0.05)) > 1.0


def test_conversion_gain_is_linear_in_band_and_continued_as_a_line():
    p = simple_params(k_gain=np.array([7.4, 7.2, 7.0]) + 0j)
    assert mc.am(p, 4.35e9) == pytest.approx(7.2)
    assert mc.am(p, 4.48e9) == pytest.approx(7.1)
    assert mc.am(p, 3.83e9) == pytest.approx(7.6)
    assert mc.am(p, 4.87e9) == pytest.approx(6.8)


def test_template_only_term_sets_feedthrough():
    kappa = 1e-4
    p = simple_params(kappa_t=kappa)
    sig = p.g_z * 7.0 * 0.025 * 0.1
    assert mc.feedthrough_pct(p, 4.35e9) == pytest.approx(100 * kappa * 0.01 / (sig + kappa * 0.01))


# ---------------------------------------------------------------- the window's g(t)

def measured_params(**kw):
    """simple_params with a g(t) record like sw_g's: off, an opening edge that overshoots and
    settles by 0.8 ns, the on value, a closing edge that starts at the close (5 ps steps)."""
    g_on = 1.0 / 560.0
    t = np.arange(-3e-9, W + 3e-9, 5e-12)
    rise = 1.0 / (1.0 + np.exp(-(t - 0.3e-9) / 20e-12))
    bump = 0.07 * np.exp(-((t - 0.4e-9) / 0.12e-9) ** 2)
    fall = 1.0 / (1.0 + np.exp((t - W - 0.2e-9) / 20e-12))
    g = g_on * (rise + bump) * fall + 1e-12
    return simple_params(g_t=t, g_w=g, g_w_long=g, **kw)


def test_measured_window_gives_the_record_itself():
    p = measured_params()
    t = np.arange(-1e-9, W + 1e-9, 1e-12)
    assert np.array_equal(mc.window_conductance(p, t, W), np.interp(t, p.g_t, p.g_w))


def test_wide_window_holds_the_middle_value_between_the_measured_edges():
    p = measured_params()
    wide = 16.3e-9
    t = np.arange(-1e-9, wide + 1e-9, 1e-12)
    g = mc.window_conductance(p, t, wide)
    g_mid = np.interp(W / 2, p.g_t, p.g_w)
    middle = (t >= W / 2) & (t < wide - W / 2)
    assert np.all(g[middle] == g_mid)
    assert g_mid == pytest.approx(1.0 / 560.0, rel=1e-6)
    early = t < W / 2
    assert np.array_equal(g[early], np.interp(t[early], p.g_t, p.g_w))
    late = t >= wide - W / 2
    assert np.array_equal(g[late], np.interp(t[late] - wide + W, p.g_t, p.g_w))


def test_narrow_window_cuts_the_middle_out():
    p = measured_params()
    narrow = 3e-9
    t = np.arange(-1e-9, narrow + 1e-9, 1e-12)
    g = mc.window_conductance(p, t, narrow)
    shifted = np.where(t < narrow / 2, t, t - narrow + W)
    assert np.array_equal(g, np.interp(shifted, p.g_t, p.g_w))


def test_width_range_from_the_measured_edges_and_the_decks():
    p = measured_params()
    rise, fall = mc.edge_spans(p)
    assert 0.5e-9 < rise < 0.9e-9 and fall < 0.1e-9
    lo, hi = mc.width_range(p)
    assert lo == pytest.approx(2 * rise) and hi == 40e-9
    for width in (0.9 * lo, 41e-9):
        with pytest.raises(ValueError, match="window width"):
            mc.window_conductance(p, [0.0], width)


def test_wide_window_built_from_the_measured_one_settles_to_the_dc_answer():
    """A 40 ns window made of a 5.58 ns record conducts throughout: B settles to I_N R_Z."""
    p = simple_params(c_zm=0.05e-12)
    w = mc.Window(10e-9, 40e-9)
    t = mc.grid(w, dt=5e-12)
    _, before, _ = mc.capture(p, t, np.full_like(t, 10e-6), [w], 0.0, nonlinear=False)
    assert before[0] == pytest.approx(10e-6 * 175.0, rel=1e-3)


# ---------------------------------------------------------------- the model's range

DT = 2.5e-12


def pulses(base=4.28e-9, f=4.35e9, a1=0.025, a2=0.100, start=10e-9):
    t = np.arange(0.0, start + base + 10e-9, DT)
    return t, mc.pulse(t, start, base, f, a1), mc.pulse(t, start, base, f, a2)


@pytest.mark.parametrize("base", [4.28e-9, 15e-9])
def test_the_benches_pulses_are_in_range(base):
    p = simple_params()
    t, echo, tmpl = pulses(base)
    mc.check_inputs(p, DT, echo, tmpl)
    mc.check_placement(t, echo, tmpl, mc.Window(10e-9 - 1e-9, base + 1.3e-9))


@pytest.mark.parametrize("kw, match", [
    ({"a1": 0.101}, "echo amplitude"),
    ({"a2": 0.102}, "template amplitude"),
    ({"a2": 0.015}, "lowest fitted amplitude"),
    ({"f": 3.6e9}, "carrier"),
    ({"base": 2e-9}, "carrier"),
])
def test_inputs_outside_the_range_are_refused(kw, match):
    p = simple_params()
    t, echo, tmpl = pulses(**kw)
    with pytest.raises(ValueError, match=match):
        mc.multiplier_current(p, DT, echo, tmpl)


def test_quiet_inputs_need_no_spectrum():
    p = simple_params()
    z = np.zeros(4000)
    assert np.all(mc.multiplier_current(p, DT, z, z) == 0.0)


def test_pulse_running_on_past_the_close():
    p = simple_params()
    t, echo, tmpl = pulses()
    # the capture's placement: 1.3 ns of the envelope after the close is in range, 1.6 ns not
    mc.check_placement(t, echo, tmpl, mc.Window(9e-9, 1e-9 + 4.28e-9 - 1.3e-9))
    with pytest.raises(ValueError, match="past its close"):
        mc.check_placement(t, echo, tmpl, mc.Window(9e-9, 1e-9 + 4.28e-9 - 1.6e-9))


def test_pulse_outside_its_window_is_refused():
    p = simple_params()
    t, echo, tmpl = pulses()
    w = mc.Window(11e-9, W)
    with pytest.raises(ValueError, match="placement: the echo"):
        mc.short_capture(p, t, echo, tmpl, w, 100e-9)
    with pytest.raises(ValueError, match="placement: the template"):
        mc.short_capture(p, t, np.zeros_like(t), tmpl, w, 100e-9)


def test_long_capture_needs_a_segment_a_window():
    p = simple_params()
    w = mc.Window(10e-9, W)
    t = mc.grid(w)
    with pytest.raises(ValueError, match="segments"):
        mc.long_capture(p, [(t, np.zeros_like(t), np.zeros_like(t))], [w, w], 200e-9)


# ---------------------------------------------------------------- the wide-window check

def test_wide_window_takes_the_captures_lead_and_tail():
    assert bench.WIDE_WIDTH == pytest.approx(timing.WIDTH + bench.WIDE_BASE - timing.BASE)
    tv = np.array(stimulus.pulse(0, 0.05, base=bench.WIDE_BASE))
    assert tv[0, 0] == pytest.approx(timing.window_open(0) + timing.LEAD)
    assert tv[-1, 0] + timing.TAIL == pytest.approx(timing.window_open(0) + bench.WIDE_WIDTH)
    assert np.max(np.abs(tv[:, 1])) == pytest.approx(0.05)


def test_wide_sources_end_later_by_the_late_readout():
    plain = stimulus.deck_sources(bench.WIDE_PLAN, "x")
    wide = stimulus.deck_sources(bench.WIDE_PLAN, "x", base=bench.WIDE_BASE,
                                 late=bench.WIDE_LATE)
    stop = [float(text.split("tstop = ")[1].split()[0]) for text in (plain, wide)]
    assert stop[1] - stop[0] == pytest.approx(bench.WIDE_LATE * 1e-9)
    assert wide.count("\n") > 3 * plain.count("\n")


def test_wide_window_opens_on_time_and_closes_wide_width_later():
    levels = stimulus.window_levels(bench.WIDE_PLAN, 500.0)
    edges = [t + timing.EDGE / 2 for (t, v), (_, w) in zip(levels, levels[1:]) if v != w]
    opens, closes = edges[0::2], edges[1::2]
    for k in (0, 3):   # the two captures' first windows
        assert opens[k] == pytest.approx(timing.window_open(k))
        assert closes[k] - opens[k] == pytest.approx(bench.WIDE_WIDTH)
    assert closes[2] - opens[2] == pytest.approx(timing.WIDTH)


# ---------------------------------------------------------------- detection

@pytest.mark.parametrize("length", [127, 1023])
def test_m_sequences_are_balanced_with_two_valued_autocorrelation(length):
    c = detection.m_sequence(length)
    assert len(c) == length and set(np.unique(c)) == {-1, 1}
    assert int(c.sum()) == -1
    ac = [int(np.dot(c, np.roll(c, k))) for k in range(length)]
    assert ac[0] == length and set(ac[1:]) == {-1}


def test_no_polynomial_for_other_lengths():
    with pytest.raises(ValueError):
        detection.m_sequence(255)


def test_code_output_at_offsets_zero_and_one():
    c = detection.m_sequence(127)
    r = np.ones(8)
    assert detection.code_output(c, 0, r) == 8 * 127
    assert detection.code_output(c, 1, r) == -8


def test_detection_at_zero_amplitude_is_the_false_alarm_rate():
    c = detection.m_sequence(127)
    assert detection.pd_curve([0.0], c, np.ones(8), 1.0, pfa=1e-3)[0] == pytest.approx(1e-3)


def test_detection_at_the_threshold_is_one_half():
    assert detection.detection_probability(norm.isf(1e-3), 1.0, 1e-3) == pytest.approx(0.5)


# ---------------------------------------------------------------- block results

def test_block_figures_known_answer():
    f = blocks.figures(CASES / "model_sw_c.log", ["c_short_pf", "c_long_pf", "g_range_ms"])
    assert f == {"c_short_pf": 4.94722, "c_long_pf": 39.645, "g_range_ms": 31.3511}


@pytest.mark.parametrize("name", ["model_sw_c_missing.log", "model_sw_c_garbled.log",
                                  "model_sw_c_nan.log", "model_sw_c_twice.log",
                                  "model_sw_c_empty_value.log", "no_such.log"])
def test_garbled_or_missing_block_log_raises(name):
    with pytest.raises(blocks.BlockError):
        blocks.figures(CASES / name, ["g_range_ms", "ileak_pa", "gleak_ps", "c_short_pf",
                                      "c_long_pf", "c_zsw_pf", "c_open_pf"])


def test_missing_or_truncated_block_record_raises(tmp_path):
    (tmp_path / "sw_g.log").write_text("fig rs_ohm = 530\nfig ron_ohm = 30\n"
                                       "fig t_open_s = 3e-9\nfig width_s = 5.58e-9\n")
    with pytest.raises(blocks.BlockError):
        blocks.switches(tmp_path)
    shutil.copy(CASES / "model_sw_g_truncated.txt", tmp_path / "sw_g.txt")
    with pytest.raises(blocks.BlockError):
        blocks.switches(tmp_path)


def test_empty_run_folder_raises(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.params(tmp_path, 27.0)


def test_estimates_come_from_corr_top(tmp_path):
    names = {e[0] for e in decks.estimates()}
    assert {"CWZ", "CJZ", "CWB", "CWO"} <= names
    lines = decks.estimate_lines("sw", {"B": "b", "B7": "b7", "OUT": "out"}, "x")
    assert any(line.startswith("CWBx bx 0 20f") for line in lines)
    empty = tmp_path / "top.spice"
    empty.write_text("* no estimates\n")
    with pytest.raises(ValueError):
        decks.estimates(empty)


def bench_estimates(text):
    """{capacitor name: value} of the CW* and CJ* lines of a bench deck."""
    return {m.group(1): m.group(2) for m in
            re.finditer(r"(?m)^(C[WJ]\w*)\s+\S+\s+\S+\s+(\S+)", text)}


def test_benches_copy_corr_tops_estimates():
    """A block bench that places one of corr_top's route or junction estimates beside its block
    (a copy may add one digit to the name) carries corr_top's value."""
    top = {name: value for name, _, _, value in decks.estimates()}
    copies = 0
    for deck in sorted((Path(__file__).parents[1] / "bench").glob("*.sp")):
        for name, value in bench_estimates(deck.read_text()).items():
            base = name if name in top else name[:-1] if name[-1].isdigit() else None
            if base in top:
                copies += 1
                assert value == top[base], f"{deck.name}: {name} {value}, corr_top {top[base]}"
    assert copies >= 4


def test_bench_estimate_check_sees_a_stale_copy():
    top = {name: value for name, _, _, value in decks.estimates()}
    stale = bench_estimates("CJZ2 z2 vdd 43.1f\nCWIN win 0 {cin}\n")
    assert stale["CJZ2"] != top["CJZ"] and "CWIN" not in top and "CWI" not in top
