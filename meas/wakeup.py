"""Wake-up bench (architecture section 6, wakeup), a signoff command bench.

PD falls at t0; a capture whose window opens d after t0 is read as usual; wake_ns is the least d
on a 25 ns grid after which the response (in-phase minus anti-phase) stays within 1% of its value
at d = 2 us.  Fifteen classes of PD fall time (d0 = 25 .. 375 ns) times two polarities, each a
transient of its own (meas.runner), hold the captures d0, d0 + 375, ... ns: 375 ns apart, so each
capture is read before the next one's RST rises.

Run by signoff from the project's root; prints wake_ns, settled_mv, read_margin_ns and, from
PD's fall to the first RST, OUT's margin to the amplifier's range and VREF's load, or exits
non-zero.
"""
import sys

from meas import runner, stimulus, timing

def decks(rundir):
    out = {}
    for d0 in timing.WAKE_CLASSES:
        for pol, tag in ((1, "in"), (-1, "anti")):
            stem = f"wake_{int(d0):03d}_{tag}"
            (rundir / f"{stem}.inc").write_text(stimulus.wake_sources(d0, pol))
            out[stem] = (runner.preamble(f"wakeup class d0 = {int(d0)} ns, {tag}-phase",
                                         f"{stem}.inc")
                         + runner.capture_control(stem, sources=("vref",)))
    return out


if __name__ == "__main__":
    sys.exit(runner.command_bench("wakeup", decks))
