"""Timing of a capture (architecture section 5), in nanoseconds.

Every window opens on a grid t_w(k) = T_FIRST + k * PRF; the envelope starts LEAD after the
window opens and lasts BASE; the window closes TAIL after the envelope ends.  RST is 40 ns high
and ends 20 ns before the first window to capture; CLK rises 62.5 ns after each window's centre.
The readout is the mean of OUT over 5 ns starting 100 ns after the end of the first window that
must not be captured.
"""

PRF = 125.0            # 8 MHz pulse repetition period
LEAD = 1.0             # window opens this long before the envelope starts
BASE = 4.28            # triangle envelope base (-10 dB power bandwidth 520 MHz)
# The window closes before the envelope ends, where the response peaks: B charges toward Z
# through R_Z + R_S and would follow Z back to V_Z0 for the rest of a longer window.  This is
# the model's optimum at tt (1.5 ns at ss_cold, 1.7 ns at ff_hot, against 1.6 ns at tt before a
# close 0.3 ns after the envelope); the bench window shows it on the transistors.
TAIL = -1.3            # window closes this long after the envelope ends
WIDTH = LEAD + BASE + TAIL          # 3.98 ns
F_CARRIER = 4.35e9     # Hz
EDGE = 0.2             # 200 ps edges of WIN, RST, CLK, PD
RST_HIGH = 40.0        # RST pulse
RST_GAP = 20.0         # RST ends this long before the first window to capture
CLK_AFTER_CENTRE = 62.5
READ_DELAY = 100.0     # readout starts this long after the first uncaptured window closes
READ_SPAN = 5.0
T_FIRST = 100.0        # first window of a capture bench opens here
COUNTS = {"short": 1, "long": 8}

# pin amplitudes at a matched pin (specification section 5); the 50 ohm sources' EMF is twice
ECHO_PIN_V = 0.025
TMPL_PIN_V = 0.100


def window_open(k, t_first=T_FIRST):
    """Opening time of window k (ns)."""
    return t_first + k * PRF


def apex(k, t_first=T_FIRST):
    """Time of the envelope's apex in window k, where the carrier peaks (ns)."""
    return window_open(k, t_first) + LEAD + BASE / 2.0


def rst_fall(k_first, t_first=T_FIRST):
    """RST falls RST_GAP before the first window to capture opens (ns)."""
    return window_open(k_first, t_first) - RST_GAP


def clk_first_rise(t_first=T_FIRST):
    """The first CLK rise at or after t = 0: 62.5 ns after a window centre, on the PRF grid."""
    t = t_first + WIDTH / 2.0 + CLK_AFTER_CENTRE
    while t - PRF >= 0.0:
        t -= PRF
    return t


def readout(k_first, rng, t_first=T_FIRST):
    """(start, end) of the readout of a capture whose first window is k_first, in ns."""
    k_next = k_first + COUNTS[rng]
    t0 = window_open(k_next, t_first) + WIDTH + READ_DELAY
    return t0, t0 + READ_SPAN

# Wake-up plan (architecture section 6).  Captures that share a transient are
# WAKE_SPACING apart, so that each is read (100 ns after its second window) before the next
# capture's RST rises.  Every transient captures at windows 3, 6, 9, ... and moves PD's fall:
# class d0 lets PD fall at window_open(3) - d0, so its captures sit at d = d0 + j WAKE_SPACING.
WAKE_FIRST_WINDOW = 3
WAKE_SPACING = 375.0
WAKE_GRID = 25.0
WAKE_REF = 2000.0
WAKE_CLASSES = [WAKE_GRID * i for i in range(1, int(WAKE_SPACING / WAKE_GRID) + 1)]


def wake_captures(d0):
    """[(d, k)]: the delays d after PD falls and first windows k of the captures of class d0."""
    out = []
    j = 0
    while d0 + j * WAKE_SPACING <= WAKE_REF:
        out.append((d0 + j * WAKE_SPACING, WAKE_FIRST_WINDOW + 3 * j))
        j += 1
    return out


def wake_pd_fall(d0):
    """PD falls here (ns) in the transient of class d0."""
    return window_open(WAKE_FIRST_WINDOW) - d0
