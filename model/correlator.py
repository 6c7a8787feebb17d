"""The correlator's behavioural model: one function a stage of architecture section 4.

Voltages are deviations from VREF unless named otherwise; SI units throughout (V, A, S, F, s, Hz).

Multiplier (Norton at Z).  The current that the multiplier delivers into Z held at V_Z0 is,
at baseband (the carrier's double frequency is left out),

    I_N(t) = 1/2 G_Z Re[ (K * e~)(t) conj(t~(t)) Gamma(|t~(t)|) ]  +  1/2 kappa_T |t~(t)|^2

with e~, t~ the analytic signals of the echo and template at the pins (stated amplitudes: half
the 50 ohm sources' EMF); K(f) the complex conversion gain from continuous sines at the stated
template amplitude a2_ref, applied to the echo's spectrum (A_m(f) = Re K(f); Im K the echo's
phase against the template; its fall with the carrier fitted linear in f through 4.09 to 4.61
GHz); Gamma(A) = (1 - c A^2) / (1 - c a2_ref^2) the gain's compression with the template's
envelope A (the triode cores leave their square law as the template swings), fitted to sine
runs at four template amplitudes; kappa_T the template-only term (feedthrough).  K and kappa_T
are taken with Z into a window path whose far end is held (Z loaded at twice the carrier as in
a capture: the template modulates Z's output conductance at that frequency, and Z's ripple
there adds to the baseband current) and referred to the Norton current by
I_N = I_hold (G_Z + g_on) / g_on.  Z loads that current with G_Z, its curvature G_2 and C_Z:
I_Z = I_N - G_Z v - G_2 v^2, v = V_Z - V_Z0.

Capture.  During a window the path R_S + window gate, of conductance g(t) (its edges included),
joins Z to B:

    C_Z dV_Z/dt  = I_N - G_Z v - G_2 v^2 - g(t) (V_Z - V_B)
    C_B dV_B/dt  = g(t) (V_Z - V_B) - g_R (V_B - V_B7) - (I_L0 + g_L V_B)
    C_B7 dV_B7/dt = g_R (V_B - V_B7)                                 (long range only)

C_Z holds the multiplier's output capacitance with corr_top's estimates at Z, the switch's Z
side and the window gate's channel; C_B all that B holds (bank, switches, amp, estimates).  As
the window closes B takes the pedestal, sign-dependent part included:
V_B -> V_B + close_step + k_close (V_B - V_B,quiet), the quiet copy's step and level.  As it
opens, the channel takes q_open from B.  tau_c = (1/G_Z + 1/g_on) C_B is printed for comparison
with the architecture's single-pole formula; the model itself uses the two-node equations.

Readout.  OUT - VREF = offset + G_amp V_B (1 - exp(-2 pi f_3dB t)), averaged over the readout.

Noise (an estimate from .noise: ngspice has no periodic noise analysis and its devices make no
noise in a transient).  The multiplier's short-circuit noise current S_I(f) at Z (inputs quiet)
and the window path's series noise S_V are taken through the capture's own windowed transfer
(the adjoint of the equations above), the reset's sample at B (.noise with RST high; kT/C_B
beside it) through the window's decay, and the readout amplifier's output noise S_O(f) through
the 5 ns mean of the readout.
"""
from dataclasses import dataclass, field

import numpy as np
from scipy.signal import hilbert

K_BOLTZMANN = 1.380649e-23

# the model's range (docs/model.md); check_inputs, check_placement and width_range refuse a
# prediction outside it
ECHO_MAX = 0.100        # V at the pin: the linearity record's widest echo (model +5.9%)
BAND_SHARE_MAX = 0.05   # of the echo-template product outside the fitted carriers
BELOW_FIT_MAX = 0.01    # of the product drawn with the template below its lowest fitted amplitude
EDGE_TOL = 1e-3         # g(t) within this of its middle value: the edge has settled
ENVELOPE_FLOOR = 0.01   # of its peak: where a pulse's envelope begins and ends
RUN_ON_MAX = 1.5e-9     # s: how long an envelope may run on past the close


@dataclass
class Params:
    """Parameters of the model at one corner, each from a block deck (model/blocks.py)."""
    # multiplier
    freqs: np.ndarray            # Hz: carriers of the gain runs
    k_gain: np.ndarray           # complex conversion gain K(f) at the pins, /V, at a2_ref, Z
                                 # into the window path (model/decks.py mult_fNNNN)
    a2_ref: float                # V: the template's amplitude of k_gain
    a2_min: float                # V: lowest and highest template amplitude of the fit of c
    a2_max: float
    c_comp: complex              # /V^2: K(A) = K_0 (1 - c A^2), A the template's amplitude
    kappa_t: float               # A/V^2: template-only current over the template's mean square
    g_z: float                   # S: output conductance at Z
    g_z2: float                  # A/V^2: its curvature, I_Z = I_N - G_Z v - G_2 v^2
    c_zm: float                  # F: multiplier's output capacitance at Z (with estimates)
    v_z0: float                  # V: V_Z0 - VREF, Z open
    # switches and bank
    g_t: np.ndarray              # s: time from the window's 50 % opening, of g_w
    g_w: np.ndarray              # S: conductance of R_S + window gate through a window
    g_w_long: np.ndarray         # S: the same in long range (SEL high), on g_t
    width_g: float               # s: width of the window in which g_w was taken
    width_max: float             # s: widest window of the block decks
    r_s: float                   # ohm
    r_on: float                  # ohm
    c_zsw: float                 # F: the switch's Z side, window closed
    c_ch: float                  # F: the window gate's channel (window open)
    c_b: float                   # F: all that B holds, short range
    c_long: float                # F: all that B holds, long range
    g_range: float               # S: range gate
    k_close: float               # close step's dependence on V_B (dimensionless)
    rst_step: float              # V: pedestal steps of a quiet capture (Z at VREF)
    open_step: float
    close_step: float
    q_open: float                # C: charge onto B as the window opens (from the quiet copy)
    i_leak: float                # A: leakage from B at VREF, window closed
    g_leak: float                # S: its slope
    # readout
    gain: float                  # DC gain of corr_amp
    offset: float                # V: OUT - VREF with INP at VREF
    f3db: float                  # Hz: closed-loop bandwidth
    # noise
    noise_f: np.ndarray = field(default=None)   # Hz
    s_i: np.ndarray = field(default=None)       # A^2/Hz: multiplier short-circuit noise at Z
    s_v: float = 0.0                            # V^2/Hz: window path series noise (white)
    reset_v2: float = 0.0                       # V^2: reset's sample at B (.noise, RST high)
    amp_f: np.ndarray = field(default=None)     # Hz
    s_o: np.ndarray = field(default=None)       # V^2/Hz: amp output noise (INP on C_B)
    temp_k: float = 300.15

    @property
    def v_bq(self):
        """V_B - VREF of the quiet copy of sw_p just before its window closes."""
        return self.rst_step + self.open_step

    @property
    def c_z(self):
        """All that Z charges during a window besides B."""
        return self.c_zm + self.c_zsw + self.c_ch

    @property
    def g_on(self):
        return 1.0 / (self.r_s + self.r_on)

    @property
    def tau_c(self):
        """tau_c = (R_Z + R_S + R_on) C_B (architecture section 4)."""
        return (1.0 / self.g_z + self.r_s + self.r_on) * self.c_b


# ---------------------------------------------------------------- multiplier

def conversion_gain(p, f):
    """K(f): the complex conversion gain at the pins, the least-squares line through the
    measured carriers, continued as a line beyond them (check_inputs bounds that part)."""
    f = np.asarray(f, dtype=float)
    x = p.freqs - p.freqs.mean()
    slope = np.sum(x * (p.k_gain - p.k_gain.mean())) / np.sum(x * x)
    return p.k_gain.mean() + slope * (f - p.freqs.mean())


def am(p, f):
    """A_m(f) = Re K(f), /V: the in-phase conversion gain (multam's am_v at 4.35 GHz)."""
    return np.real(conversion_gain(p, f))


def filtered_echo(p, dt, echo):
    """The echo with K(f) applied to its spectrum (positive frequencies; the negative ones as
    the conjugate): a real waveform whose product with the template gives the multiplier's
    in-phase and quadrature response."""
    n = len(echo)
    spec = np.fft.rfft(echo)
    f = np.fft.rfftfreq(n, dt)
    return np.fft.irfft(spec * conversion_gain(p, f), n)


def compression(p, amplitude):
    """Gamma(A) = (1 - c A^2) / (1 - c a2_ref^2): the conversion gain at the template's
    amplitude A against that at which K(f) was taken (complex: the phase moves too)."""
    return (1.0 - p.c_comp * amplitude ** 2) / (1.0 - p.c_comp * p.a2_ref ** 2)


def multiplier_current(p, dt, echo, template):
    """Norton current I_N(t) at Z (A) for the pin waveforms echo(t), template(t) (V, stated
    amplitudes) sampled every dt, at baseband: the filtered echo times the template, at the
    template's instantaneous amplitude |t~(t)| (its envelope), plus the template-only term.
    Raises ValueError outside the model's range (check_inputs)."""
    check_inputs(p, dt, echo, template)
    e = hilbert(filtered_echo(p, dt, echo))
    t = hilbert(template)
    a = np.abs(t)
    return (0.5 * p.g_z * np.real(e * np.conj(t) * compression(p, a))
            + 0.5 * p.kappa_t * a ** 2)


def check_inputs(p, dt, echo, template):
    """Raise ValueError unless echo and template (V at the pins, every dt) lie in the model's
    range: echo peak up to ECHO_MAX, template peak up to the highest fitted amplitude, at most
    BAND_SHARE_MAX of the product |E(f)| |T(f)| outside the fitted carriers (where K(f) is
    continued as a line) and at most BELOW_FIT_MAX of the product |e~| |t~| drawn with the
    template below its lowest fitted amplitude (where Gamma is extrapolated)."""
    echo = np.asarray(echo, dtype=float)
    template = np.asarray(template, dtype=float)
    e_pk = float(np.max(np.abs(echo))) if echo.size else 0.0
    t_pk = float(np.max(np.abs(template))) if template.size else 0.0
    if e_pk > ECHO_MAX * (1 + 1e-9):
        raise ValueError(f"echo amplitude {e_pk * 1e3:.4g} mV is outside the model's range "
                         f"0 to {ECHO_MAX * 1e3:.4g} mV")
    if t_pk > p.a2_max * (1 + 1e-9):
        raise ValueError(f"template amplitude {t_pk * 1e3:.4g} mV is outside the model's "
                         f"range {p.a2_min * 1e3:.4g} to {p.a2_max * 1e3:.4g} mV")
    if e_pk == 0.0 or t_pk == 0.0:
        return
    f = np.fft.rfftfreq(len(echo), dt)
    w = np.abs(np.fft.rfft(echo)) * np.abs(np.fft.rfft(template))
    out = (f < p.freqs.min()) | (f > p.freqs.max())
    share = np.sum(w[out]) / np.sum(w)
    if share > BAND_SHARE_MAX:
        raise ValueError(f"carrier: {100 * share:.3g}% of the echo-template product lies "
                         f"outside the fitted carriers {p.freqs.min() / 1e9:.4g} to "
                         f"{p.freqs.max() / 1e9:.4g} GHz (range: at most "
                         f"{100 * BAND_SHARE_MAX:g}%)")
    a = np.abs(hilbert(template))
    w = np.abs(hilbert(echo)) * a
    share = np.sum(w[a < p.a2_min]) / np.sum(w)
    if share > BELOW_FIT_MAX:
        raise ValueError(f"template amplitude: {100 * share:.3g}% of the product is drawn below "
                         f"the lowest fitted amplitude {p.a2_min * 1e3:.4g} mV (range: at most "
                         f"{100 * BELOW_FIT_MAX:g}%)")


def envelope_span(t, x):
    """(first, last) time of t where the envelope of x exceeds ENVELOPE_FLOOR of its peak, or
    None for a waveform of zeros."""
    env = np.abs(hilbert(np.asarray(x, dtype=float)))
    if not env.max() > 0.0:
        return None
    on = np.flatnonzero(env > ENVELOPE_FLOOR * env.max())
    return float(t[on[0]]), float(t[on[-1]])


def check_placement(t, echo, template, window):
    """Raise ValueError unless the envelopes of echo and template on the grid t start inside the
    window and end at most RUN_ON_MAX after its close (the placements the model was compared
    in: the capture's window closes 1.3 ns before its envelopes end)."""
    for name, x in (("echo", echo), ("template", template)):
        span = envelope_span(t, x)
        if span and (span[0] < window.t_open or span[1] > window.t_close + RUN_ON_MAX):
            raise ValueError(f"placement: the {name}'s envelope runs from {span[0] * 1e9:.4g} "
                             f"to {span[1] * 1e9:.4g} ns, outside the window "
                             f"{window.t_open * 1e9:.4g} to {window.t_close * 1e9:.4g} ns "
                             f"and {RUN_ON_MAX * 1e9:g} ns past its close")


def feedthrough_pct(p, f, a1=0.025, a2=0.100):
    """Template-only output over the in-phase output, both over quiet (%), at carrier f: both
    terms pass the same capture, so their ratio is that of the Norton currents."""
    sig = p.g_z * am(p, f) * a1 * a2
    tmp = p.kappa_t * a2 ** 2
    return 100.0 * tmp / (sig + tmp)


# ---------------------------------------------------------------- capture

def triangle_energy(base=4.28e-9):
    """Integral of the triangle envelope's square, e(t)^2 over its base (s): base / 3."""
    return base / 3.0


def section4_response(a_m, tau, a1=0.025, a2=0.100, base=4.28e-9, tail=0.3e-9, gain=4.0):
    """Architecture section 4's first estimate (V): in-phase minus anti-phase output of a single
    RC of time constant tau integrating A_m v1 v2 over the triangle, read after gain:
    R = 2 gain A_m (a1 a2 / 2) (1 / tau) integral e(t)^2 exp(-(t_c - t) / tau) dt, with the
    window closing `tail` after the envelope ends (2.07 mV x A_m at tau = 3.5 ns)."""
    t = np.linspace(0.0, base, 20001)
    e = 1.0 - np.abs(t - base / 2.0) / (base / 2.0)
    weight = np.exp(-(base + tail - t) / tau) / tau
    return 2.0 * gain * a_m * a1 * a2 / 2.0 * np.trapezoid(e ** 2 * weight, t)


def window_conductance(p, t_from_open, width, long_range=False):
    """g(t) of a window of any width in the range (width_range): the measured opening edge up
    to the measured window's middle, the conductance there held, the measured closing edge
    from as long before the close; a narrower window cuts the held middle out.  In long range
    the series path is corr_sw's long-range one (g_w_long)."""
    lo, hi = width_range(p)
    if not lo <= width <= hi:
        raise ValueError(f"window width {width * 1e9:.3g} ns is outside the model's range "
                         f"{lo * 1e9:.3g} to {hi * 1e9:.3g} ns")
    g_w = p.g_w_long if long_range else p.g_w
    t = np.asarray(t_from_open, dtype=float)
    half = 0.5 * min(width, p.width_g)
    g_mid = np.interp(0.5 * p.width_g, p.g_t, g_w)
    rising = np.interp(t, p.g_t, g_w, left=g_w[0], right=g_w[-1])
    falling = np.interp(t - width + p.width_g, p.g_t, g_w, left=g_w[0], right=g_w[-1])
    return np.where(t < half, rising, np.where(t >= width - half, falling, g_mid))


def edge_spans(p, tol=EDGE_TOL):
    """(opening, closing) edge of the measured g(t), s: from the opening to where g settles
    within tol of its middle value, and from where it leaves it to the close."""
    half = 0.5 * p.width_g
    g_mid = np.interp(half, p.g_t, p.g_w)
    off = np.abs(p.g_w - g_mid) > tol * abs(g_mid)
    rise = (p.g_t >= 0.0) & (p.g_t <= half) & off
    fall = (p.g_t > half) & (p.g_t <= p.width_g) & off
    t_rise = p.g_t[rise].max() if rise.any() else 0.0
    t_fall = p.g_t[fall].min() if fall.any() else p.width_g
    return float(t_rise), float(p.width_g - t_fall)


def width_range(p):
    """(narrowest, widest) window of the model, s: the narrowest holds both measured edges
    whole and mid-edge cuts none; the widest is that of the block decks."""
    return 2.0 * max(edge_spans(p)), max(p.width_max, p.width_g)


@dataclass
class Window:
    """A capture window: its 50 % opening time and width (s)."""
    t_open: float
    width: float

    @property
    def t_close(self):
        return self.t_open + self.width


def _step_matrices(p, g, g_r, long_range):
    """C and A(g) of the capture's equations."""
    if long_range:
        c = np.diag([p.c_z, p.c_b, p.c_long - p.c_b])
        a = np.array([[-p.g_z - g, g, 0.0],
                      [g, -g - g_r - p.g_leak, g_r],
                      [0.0, g_r, -g_r]])
    else:
        c = np.diag([p.c_z, p.c_b])
        a = np.array([[-p.g_z - g, g], [g, -g - p.g_leak]])
    return c, a


def capture(p, t, i_n, windows, v_b0, long_range=False, nonlinear=True):
    """Integrate the capture's equations through the windows (trapezoidal rule on the grid t,
    which must cover each window from 1 ns before its opening to 0.5 ns after its close).

    i_n: Norton current on t (A); v_b0: V_B - VREF before the first window.  At each close B
    steps by the quiet copy's close step plus k_close times its distance from the quiet copy's
    level there.  Between windows B and B7 only hold: they equalise through the range gate.
    Returns (V_B after the last close, [V_B before each close], trajectory dict)."""
    t = np.asarray(t, dtype=float)
    dt = np.diff(t)
    n_state = 3 if long_range else 2
    g_r = p.g_range if long_range else 0.0
    x = np.zeros(n_state)
    x[0] = p.v_z0
    x[1:] = v_b0
    before = []
    traj_t, traj_b, traj_z = [], [], []
    for j, w in enumerate(windows):
        inside = (t >= w.t_open - 1.0e-9) & (t <= w.t_close + 0.5e-9)
        idx = np.flatnonzero(inside)
        if len(idx) < 10:
            raise ValueError(f"the time grid does not cover window {j}")
        x[0] = p.v_z0 + i_n[idx[0]] / p.g_z
        g = window_conductance(p, t[idx] - w.t_open, w.width, long_range)
        for m in range(len(idx) - 1):
            n0, n1 = idx[m], idx[m + 1]
            h = t[n1] - t[n0]
            if t[n0] < w.t_open <= t[n1]:
                # the channel forms: its charge from B (sign-independent, quiet copy of sw_p)
                x[1] += p.q_open / p.c_b
            c, a0 = _step_matrices(p, g[m], g_r, long_range)
            _, a1 = _step_matrices(p, g[m + 1], g_r, long_range)
            v = x[0] - p.v_z0
            b0 = np.zeros(n_state)
            b1 = np.zeros(n_state)
            b0[0] = i_n[n0] + p.g_z * p.v_z0 - (p.g_z2 * v * v if nonlinear else 0.0)
            b1[0] = i_n[n1] + p.g_z * p.v_z0 - (p.g_z2 * v * v if nonlinear else 0.0)
            b0[1] = b1[1] = -p.i_leak
            lhs = c / h - 0.5 * a1
            rhs = (c / h + 0.5 * a0) @ x + 0.5 * (b0 + b1)
            x_new = np.linalg.solve(lhs, rhs)
            if t[n0] < w.t_close <= t[n1]:
                before.append(x[1] + (x_new[1] - x[1]) * (w.t_close - t[n0]) / h)
            x = x_new
            traj_t.append(t[n1])
            traj_b.append(x[1])
            traj_z.append(x[0])
        # the close: the quiet copy's step, and its dependence on V_B
        x[1] += p.close_step + p.k_close * (before[-1] - p.v_bq)
        if long_range:
            # between windows B and B7 share their charge through the range gate
            q = p.c_b * x[1] + (p.c_long - p.c_b) * x[2]
            x[1] = x[2] = q / p.c_long
    traj = {"t": np.array(traj_t), "v_b": np.array(traj_b), "v_z": np.array(traj_z)}
    return x[1], before, traj


def droop(p, v_b, t_hold, long_range=False):
    """V_B after holding t_hold (s) with the leakage I_L0 + g_L V_B from B."""
    c = p.c_long if long_range else p.c_b
    if p.g_leak == 0:
        return v_b - p.i_leak * t_hold / c
    v_inf = -p.i_leak / p.g_leak
    return v_inf + (v_b - v_inf) * np.exp(-p.g_leak * t_hold / c)


# ---------------------------------------------------------------- readout

def readout(p, v_b, t_start, t_span=5.0e-9):
    """Mean of OUT - VREF over [t_start, t_start + t_span] after B settled at v_b at time 0
    (the window's close): a single pole at f_3dB."""
    w = 2.0 * np.pi * p.f3db
    settle = 1.0 - (np.exp(-w * t_start) - np.exp(-w * (t_start + t_span))) / (w * t_span)
    return p.offset + p.gain * v_b * settle


# ---------------------------------------------------------------- noise

def _adjoint_weights(p, t, window, long_range=False):
    """Weights of the capture's linear part (G_2 left out) from the grid t to V_B after the
    close (k_close included): h_i[n] for a current into Z at t[n] (V/A, times dt), h_v[n] for
    a voltage in series with the window path, and w0, the weight of V_B at the grid's start."""
    g_r = p.g_range if long_range else 0.0
    g = window_conductance(p, t - window.t_open, window.width, long_range)
    n = len(t)
    n_state = 3 if long_range else 2
    ps, qs = [], []
    for m in range(n - 1):
        h = t[m + 1] - t[m]
        c, a0 = _step_matrices(p, g[m], g_r, long_range)
        _, a1 = _step_matrices(p, g[m + 1], g_r, long_range)
        lhs_inv = np.linalg.inv(c / h - 0.5 * a1)
        ps.append(lhs_inv @ (c / h + 0.5 * a0))
        qs.append(0.5 * lhs_inv)
    out = np.zeros(n_state)
    if long_range:
        # after the close B and B7 share their charge: the output is their common level
        out[1] = (1.0 + p.k_close) * p.c_b / p.c_long
        out[2] = (p.c_long - p.c_b) / p.c_long
    else:
        out[1] = 1.0 + p.k_close
    w = [None] * n
    w[-1] = out
    for m in range(n - 2, -1, -1):
        w[m] = ps[m].T @ w[m + 1]
    e_z = np.zeros(n_state)
    e_z[0] = 1.0
    e_v = np.zeros(n_state)
    e_v[0], e_v[1] = -1.0, 1.0
    h_i = np.zeros(n)
    h_v = np.zeros(n)
    for m in range(n - 1):
        # the input at t[m] and t[m+1] enters step m with weight 1/2 each
        h_i[m] += w[m + 1] @ qs[m] @ e_z
        h_i[m + 1] += w[m + 1] @ qs[m] @ e_z
        h_v[m] += (w[m + 1] @ qs[m] @ e_v) * g[m]
        h_v[m + 1] += (w[m + 1] @ qs[m] @ e_v) * g[m + 1]
    # the weight of B's level at the start (B and B7 together in long range)
    return h_i, h_v, float(np.sum(w[0][1:]))


def noise_grid(f_lo=1.0e3, f_hi=2.0e10):
    """Frequencies of the noise integrals: 100 a decade to 50 MHz, then 2 MHz steps."""
    lo = np.logspace(np.log10(f_lo), np.log10(5.0e7), int(100 * np.log10(5.0e7 / f_lo)) + 1)
    hi = np.arange(5.0e7 + 2.0e6, f_hi + 1.0, 2.0e6)
    return np.concatenate([lo, hi])


def _interp_log(f, f_tab, s_tab):
    """Log-log interpolation of a spectrum; flat beyond its ends."""
    return np.exp(np.interp(np.log(f), np.log(f_tab), np.log(np.maximum(s_tab, 1e-60))))


def window_transfer(p, window, dt=5.0e-12, long_range=False):
    """The grid t (from 1 ns before the window opens to its close) and the adjoint weights of
    one window: (t, h_i, h_v, decay), see _adjoint_weights."""
    t = np.arange(window.t_open - 1.0e-9, window.t_close + dt / 2, dt)
    if t[-1] < window.t_close:
        t = np.append(t, window.t_close + 1e-15)
    h_i, h_v, decay = _adjoint_weights(p, t, window, long_range)
    return t, h_i, h_v, decay


def transfer_spectrum(t, h, f, chunk=2000):
    """H(f) = sum_n h[n] exp(-j 2 pi f (t[n] - t[0])): the transfer of the weights h."""
    f = np.asarray(f, dtype=float)
    out = np.empty(len(f), dtype=complex)
    for i in range(0, len(f), chunk):
        out[i:i + chunk] = np.exp(-2j * np.pi * np.outer(f[i:i + chunk], t - t[0])) @ h
    return out


def capture_noise(p, window, dt=5.0e-12, f_lo=1.0e3, long_range=False):
    """Noise variances (V^2) at B after one window's close:
    {'mult': S_I through the windowed transfer from f_lo up, 'switch': S_V likewise (white),
    'reset': the reset's sample decayed through the window, 'kt_c': kT/C likewise, for
    comparison, 'decay': the weight of B's level at the window's opening}."""
    t, h_i, h_v, w0 = window_transfer(p, window, dt, long_range)
    f = noise_grid(f_lo)
    s_i = _interp_log(f, p.noise_f, p.s_i)
    var_mult = np.trapezoid(s_i * np.abs(transfer_spectrum(t, h_i, f)) ** 2, f)
    var_switch = 0.5 * p.s_v * np.sum(h_v ** 2 / np.gradient(t))
    c = p.c_long if long_range else p.c_b
    # the reset's sample scales as kT/C: the long range's is the short range's times C_B/C_long
    reset = p.reset_v2 * p.c_b / c
    return {"mult": var_mult, "switch": var_switch, "reset": reset * w0 ** 2,
            "kt_c": K_BOLTZMANN * p.temp_k / c * w0 ** 2, "decay": w0}


def readout_noise(p, t_span=5.0e-9, f_lo=1.0e3):
    """Variance (V^2) of the mean of OUT over t_span from the amp's output noise."""
    f = noise_grid(f_lo)
    s_o = _interp_log(f, p.amp_f, p.s_o)
    return np.trapezoid(s_o * np.sinc(f * t_span) ** 2, f)


def output_noise(p, window, t_span=5.0e-9, f_lo=1.0e3, windows=1):
    """RMS noise of one capture's readout at OUT (V) and its parts (V^2 at OUT).

    windows = 1: a short-range capture.  windows = 8: a long-range capture, whose windows each
    add the noise of one window on C_long, decayed by the later windows (noise 125 ns apart is
    taken as uncorrelated: the multiplier's noise is white above about 30 MHz and its flicker
    below f_lo is left to the host's calibration), after the reset's sample decayed by all."""
    long_range = windows > 1
    at_b = capture_noise(p, window, f_lo=f_lo, long_range=long_range)
    d2 = at_b["decay"] ** 2
    later = sum(d2 ** j for j in range(windows))
    parts = {"mult": p.gain ** 2 * at_b["mult"] * later,
             "switch": p.gain ** 2 * at_b["switch"] * later,
             "reset": p.gain ** 2 * at_b["reset"] * d2 ** (windows - 1)}
    parts["amp"] = readout_noise(p, t_span, f_lo)
    kt_c = p.gain ** 2 * at_b["kt_c"] * d2 ** (windows - 1)
    return float(np.sqrt(sum(parts.values()))), parts, kt_c


# ---------------------------------------------------------------- a whole capture

def pulse(t, t_start, base, f_carrier, amplitude, phase=0.0):
    """A triangle envelope of the given base from t_start times cos(2 pi f (t - t_apex) + phase),
    peaking at the apex (architecture section 5)."""
    t = np.asarray(t, dtype=float)
    t_apex = t_start + base / 2.0
    env = np.clip(1.0 - np.abs(t - t_apex) / (base / 2.0), 0.0, None)
    return amplitude * env * np.cos(2.0 * np.pi * f_carrier * (t - t_apex) + phase)


def grid(window, dt=2.5e-12, pad=3.0e-9):
    """A time grid around a window, padded so that the spectra of the pulses are clean."""
    return np.arange(window.t_open - pad, window.t_close + pad, dt)


def short_capture(p, t, echo, template, window, t_read, read_span=5.0e-9, nonlinear=True):
    """OUT - VREF at the readout of a short-range capture (V): echo and template on the grid t
    (pin waveforms, V), the window, the readout's start t_read (s, absolute).  B starts at the
    RST fall's pedestal, integrates through the window, holds (droop) until the readout."""
    dt = t[1] - t[0]
    check_placement(t, echo, template, window)
    i_n = multiplier_current(p, dt, echo, template)
    v_b, _, traj = capture(p, t, i_n, [window], p.rst_step, nonlinear=nonlinear)
    v_b = droop(p, v_b, t_read - window.t_close)
    return readout(p, v_b, t_read - window.t_close, read_span), traj


def response(p, t, echo, template, window, t_read, nonlinear=True):
    """In-phase minus anti-phase output at the readout (V): two captures, the second with the
    echo inverted, as the capture bench takes them."""
    r_in, _ = short_capture(p, t, echo, template, window, t_read, nonlinear=nonlinear)
    r_anti, _ = short_capture(p, t, -np.asarray(echo), template, window, t_read,
                              nonlinear=nonlinear)
    return r_in - r_anti


def long_capture(p, segments, windows, t_read, read_span=5.0e-9, nonlinear=True):
    """OUT - VREF at the readout of a long-range capture (V): eight windows on C_long (B with
    B7 through the range gate).  segments: one (t, echo, template) a window, each on a uniform
    grid around its window (grid(window)); the grids are joined, and the equations integrate
    inside the windows only."""
    if len(segments) != len(windows):
        raise ValueError(f"{len(segments)} segments for {len(windows)} windows")
    ts, currents = [], []
    for (t, echo, template), w in zip(segments, windows):
        check_placement(t, echo, template, w)
        ts.append(t)
        currents.append(multiplier_current(p, t[1] - t[0], echo, template))
    t = np.concatenate(ts)
    if np.any(np.diff(t) <= 0):
        raise ValueError("the windows' grids overlap or are out of order")
    v_b, _, traj = capture(p, t, np.concatenate(currents), windows, p.rst_step,
                           long_range=True, nonlinear=nonlinear)
    last = windows[-1]
    v_b = droop(p, v_b, t_read - last.t_close, long_range=True)
    return readout(p, v_b, t_read - last.t_close, read_span), traj
