"""Detection over long code-modulated pulse trains (architecture section 4; the model's last stage).

How the captures are accumulated, exactly:
- the template of pulse n carries the chip c[n mod L] of a +/-1 m-sequence of length L (127 or
  1023, from the Fibonacci LFSRs below); the echo carries the same code delayed by d chips
  (pulse n: c[(n - d) mod L]), at the pin amplitude a (V, stated as the specification states
  the echo's 25 mV);
- the multiplier takes the product, so pulse n deposits c[n] c[n - d] times the response of one
  pulse at its position i = n mod 8 of a long-range capture, r_i (the model's long capture: each
  pulse on eight times the capacitance, decayed by the windows after it);
- a long-range capture holds eight pulses (one per PRF period, eight windows on the bank) and is
  read once; the host adds the outputs of L consecutive captures, which hold 8 L pulses: exactly
  eight periods of the code (8 and L have no common factor).  The code's sign enters through the
  template, so the host adds the captures as they come;
- before adding, the host subtracts from each capture the output of an echo-free calibration
  capture with the same code on the template, averaged until its own noise is negligible: that
  removes the quiet offset, the pedestals and the template-only term (all sign-independent);
- a long capture takes a cycle of ten PRF periods (RST, eight windows, the readout 100 ns after
  the ninth, as meas/plans.py spaces long captures), so the captures are read T_cycle = 1.25 us
  apart and the code advances one chip a captured pulse;
- the noise is Gaussian and stationary, from .noise (model/correlator.py): the multiplier's
  current noise and the amp's output noise pass the long capture's transfer (eight windows,
  each decayed by those after it) and then the host's sum, a comb of L readouts T_cycle apart,
  exactly: below 1 / T_cycle on a fine grid, above it at the comb's mean |C_L|^2 = L; the
  window path's and the reset's noise are sampled white noise, independent capture to capture;
  noise slower than the whole train (1 / (L T_cycle)) is taken as an offset, removed with the
  calibration.
The sum T then has mean mu(a, d) = (a / a_ref) sum_n c[n] c[n - d] r_(n mod 8) and standard
deviation sigma_T; the host decides "echo at offset d" when T > eta, with eta set for the
false-alarm rate Pfa at a = 0: Pd = Q(Q^-1(Pfa) - mu / sigma_T) (closed form; no random draw).
"""
import numpy as np
from scipy.stats import norm

from model import correlator as mc

PRF_PERIOD = 125e-9   # s
CYCLE = 10 * PRF_PERIOD   # s: one long capture with its reset and readout
PULSES = 8            # captured pulses a long capture

# Fibonacci LFSRs with primitive feedback polynomials: x^7 + x^6 + 1 and x^10 + x^7 + 1
POLYNOMIALS = {127: (7, 6), 1023: (10, 7)}


def m_sequence(length):
    """The +/-1 m-sequence of the given length (127 or 1023): register of n bits from all ones,
    feedback bit = b[t1] xor b[t2] of the taps of POLYNOMIALS; output the last bit, 0 -> +1 and
    1 -> -1."""
    if length not in POLYNOMIALS:
        raise ValueError(f"no polynomial for length {length} (have {sorted(POLYNOMIALS)})")
    t1, t2 = POLYNOMIALS[length]
    state = [1] * t1
    out = []
    for _ in range(length):
        out.append(state[-1])
        fb = state[t1 - 1] ^ state[t2 - 1]
        state = [fb] + state[:-1]
    chips = 1 - 2 * np.array(out)
    # an m-sequence: one more 1 than 0 bits, and a periodic autocorrelation of -1 off zero
    if int(chips.sum()) != -1 or int(np.dot(chips, np.roll(chips, 1))) != -1:
        raise ValueError(f"the register x^{t1} + x^{t2} + 1 did not give an m-sequence")
    return chips


def code_output(code, delay, r_pos, pulses_per_capture=8):
    """mu / (a / a_ref): the sum over L captures of 8 pulses of c[n] c[n - d] r_(n mod 8)."""
    code = np.asarray(code)
    L = len(code)
    n = np.arange(pulses_per_capture * L)
    prod = code[n % L] * code[(n - delay) % L]
    return float(np.sum(prod * np.asarray(r_pos)[n % pulses_per_capture]))


def detection_probability(mu, sigma, pfa=1e-3):
    """Pd of a one-sided threshold on a Gaussian sum of mean mu and deviation sigma, the
    threshold set for the false-alarm rate pfa at mu = 0."""
    return norm.sf(norm.isf(pfa) - np.asarray(mu) / sigma)


def train_noise(p, length, window, t_span=5.0e-9, cycle=CYCLE, prf=PRF_PERIOD,
                pulses=PULSES):
    """sigma_T (V at OUT) of the sum of `length` long captures, and its parts (V^2):
    {'fast': coloured noise above 1 / cycle, 'slow': below it (comb), 'white': switch and
    reset}.  window: the reference window of the long capture's transfer."""
    t, h_i, h_v, d = mc.window_transfer(p, window, long_range=True)
    weights = d ** np.arange(pulses - 1, -1, -1)       # window i decayed by the later ones

    def a8(f):
        return np.exp(-2j * np.pi * np.outer(f, np.arange(pulses) * prf)) @ weights

    def coloured(f, hw):
        s_i = mc._interp_log(f, p.noise_f, p.s_i)
        s_o = mc._interp_log(f, p.amp_f, p.s_o)
        return (p.gain ** 2 * s_i * np.abs(hw * a8(f)) ** 2
                + s_o * np.sinc(f * t_span) ** 2)

    f_c = 1.0 / cycle
    f = mc.noise_grid(f_c)
    fast = np.trapezoid(coloured(f, mc.transfer_spectrum(t, h_i, f)), f)
    f_lo = 1.0 / (length * cycle)
    fs = np.arange(f_lo, f_c, f_lo / 20.0)
    coarse = np.linspace(0.0, f_c, 41)
    hc = mc.transfer_spectrum(t, h_i, coarse)
    hs = np.interp(fs, coarse, hc.real) + 1j * np.interp(fs, coarse, hc.imag)
    comb = (np.sin(np.pi * fs * length * cycle) / np.sin(np.pi * fs * cycle)) ** 2
    slow = np.trapezoid(coloured(fs, hs) * comb, fs)
    sw = 0.5 * p.s_v * np.sum(h_v ** 2 / np.gradient(t)) * np.sum(weights ** 2)
    reset = p.reset_v2 * p.c_b / p.c_long * d ** (2 * pulses)
    white = p.gain ** 2 * (sw + reset)
    parts = {"fast": length * fast, "slow": slow, "white": length * white}
    return float(np.sqrt(sum(parts.values()))), parts


def pd_curve(amplitudes, code, r_pos, sigma_t, a_ref=0.025, pfa=1e-3):
    """Pd at code offset 0 against echo amplitude (V at the pin), for r_pos taken at a_ref and
    the sum's deviation sigma_t."""
    mu0 = code_output(code, 0, r_pos)
    return detection_probability(np.asarray(amplitudes) / a_ref * mu0, sigma_t, pfa)
