"""Capture plans of the top-level benches.

ngspice runs the sequencer in d_cosim, whose Icarus co-simulation starts once per ngspice run:
a deck holds one transient.  The captures that a figure compares (in-phase and anti-phase,
template-only and quiet, short and long) therefore follow one another in that transient, each
with its own RST, and each is read before the next capture's RST rises.  A plan is the list of
those captures; the stimulus writer turns it into sources and the post script reads the
readouts back from it.
"""
from collections import namedtuple

from meas import timing

# k: first window captured; rng: "short" or "long"; echo, tmpl: gains of the echo and template
# pulses in the capture's windows (-1 inverts the echo: anti-phase); name: the readout's name;
# hold: a second readout this long (ns) after the first, before the next capture (droop);
# shift: the capture's windows close this much later (ns) than timing.WIDTH sets; only: the
# one window of the capture (0 to 7) that carries the echo, or None for all of them
Capture = namedtuple("Capture", "name k rng echo tmpl hold shift only",
                     defaults=(0.0, 0.0, None))

# the window's close moved around its optimum (bench window), in ns
CLOSE_SHIFTS = (-1.0, -0.3, 0.0, 0.3, 1.0)


def shift_name(shift):
    """Name of a close shift in the window bench's figures: m1, m0p3, 0, p0p3, p1."""
    text = f"{abs(shift):g}".replace(".", "p")
    return text if shift == 0 else ("m" if shift < 0 else "p") + text


def weights_plan(pulses):
    """Long captures, in-phase and anti-phase, with the echo in one window each (bench
    weights): a pulse's share of the held result."""
    plan = []
    for n, j in enumerate(pulses):
        plan += [Capture(f"in_{j + 1}", 20 * n, "long", 1.0, 1.0, only=j),
                 Capture(f"anti_{j + 1}", 20 * n + 10, "long", -1.0, 1.0, only=j)]
    return plan

PLANS = {
    # the quiet capture gives the output offset at every corner (review finding L1)
    "capture": [Capture("in", 0, "short", 1.0, 1.0),
                Capture("anti", 3, "short", -1.0, 1.0),
                Capture("quiet", 6, "short", 0.0, 0.0)],
    # per mismatch sample: feedthrough (in, tmpl, quiet), the response (in, anti; review L4)
    # and the quiet offsets of both ranges (quiet, quiet_long; review L1)
    "feedthrough": [Capture("in", 0, "short", 1.0, 1.0),
                    Capture("tmpl", 3, "short", 0.0, 1.0),
                    Capture("quiet", 6, "short", 0.0, 0.0),
                    Capture("anti", 9, "short", -1.0, 1.0),
                    Capture("quiet_long", 12, "long", 0.0, 0.0)],
    # the long captures are held 1 us more for the droop readout before the next RST
    "longrange": [Capture("short_in", 0, "short", 1.0, 1.0),
                  Capture("short_anti", 3, "short", -1.0, 1.0),
                  Capture("long_in", 6, "long", 1.0, 1.0, 1000.0),
                  Capture("long_anti", 25, "long", -1.0, 1.0, 1000.0)],
    "linearity": [Capture("in", 0, "short", 1.0, 1.0),
                  Capture("anti", 3, "short", -1.0, 1.0),
                  Capture("in_half", 6, "short", 0.5, 1.0),
                  Capture("anti_half", 9, "short", -0.5, 1.0)],
    # review finding R6: an in-phase long capture right after an anti-phase one, against the
    # first (fresh, from the operating point with B reset) in-phase capture
    "b2b": [Capture("fresh_in", 0, "long", 1.0, 1.0),
            Capture("anti", 10, "long", -1.0, 1.0),
            Capture("b2b_in", 20, "long", 1.0, 1.0)],
    # the response with the window's close moved by each of CLOSE_SHIFTS
    "window": [Capture(f"{tag}_{shift_name(s)}", 6 * n + 3 * m, "short", gain, 1.0, shift=s)
               for n, s in enumerate(CLOSE_SHIFTS)
               for m, (tag, gain) in enumerate((("in", 1.0), ("anti", -1.0)))],
    # the long range's eight pulse weights, two pulses a transient (command bench weights)
    **{f"weights_{j}": weights_plan((j, j + 1)) for j in range(0, 8, 2)},
}

def windows(c):
    """Windows with pulses in capture c: those captured and the first that must not be."""
    return range(c.k, c.k + timing.COUNTS[c.rng] + 1)


def read_end(c):
    """End of the last readout of capture c (ns)."""
    return timing.readout(c.k, c.rng)[1] + c.hold


def reset_margins(plan):
    """[(a, b, ns)]: for each capture a and the next b, the time from a's last readout to b's
    RST rise (ns)."""
    return [(a, b, timing.rst_fall(b.k) - timing.RST_HIGH - read_end(a))
            for a, b in zip(plan, plan[1:])]


def check(plan):
    """Raise ValueError unless each capture is read (and held) before the next RST rises."""
    for a, b, margin in reset_margins(plan):
        if not margin > 0:
            raise ValueError(f"capture {b.name} resets at "
                             f"{timing.rst_fall(b.k) - timing.RST_HIGH} ns, before {a.name} "
                             f"is read at {read_end(a)} ns")
    names = [c.name for c in plan]
    if len(set(names)) != len(names):
        raise ValueError("two captures share a name")


def t_stop(plan):
    """End of the transient (ns): 1 ns after the last readout."""
    return read_end(plan[-1]) + 1.0


def wake_plan(d0, polarity):
    """Plan of the wake-up transient of class d0: short captures at d = d0 +
    j * WAKE_SPACING after PD falls, all in-phase (polarity +1) or all anti-phase (-1)."""
    tag = "in" if polarity > 0 else "anti"
    return [Capture(f"{tag}_{int(d)}", k, "short", float(polarity), 1.0)
            for d, k in timing.wake_captures(d0)]


for _plan in PLANS.values():
    check(_plan)
