"""Long range's pulse weights, a signoff command bench.

Each pulse's share of the held long-range result: long captures, in-phase and anti-phase, with
the echo in one of the eight windows alone and the template in all of them (meas.plans
weights_plan).  Two pulses a transient, four transients side by side (meas.runner).

Run by signoff from the project's root; prints weight_1_mv .. weight_8_mv, weights_sum_mv and
sidelobe_pct (meas.post weights), or exits non-zero.
"""
import sys

from meas import plans, runner, stimulus

def decks(rundir):
    out = {}
    for stem, plan in plans.PLANS.items():
        if stem.startswith("weights_"):
            (rundir / f"{stem}.inc").write_text(stimulus.deck_sources(plan, f"plan {stem}"))
            out[stem] = (runner.preamble(f"weights: {', '.join(c.name for c in plan)}",
                                         f"{stem}.inc") + runner.capture_control(stem))
    return out


if __name__ == "__main__":
    sys.exit(runner.command_bench("weights", decks))
