"""The datasheet's table of rows, written from one signoff run's values (generated text).

    python3 -m meas.datasheet RUN [RUN_CELL ...]   prints a Markdown table to paste into
                                                  docs/datasheet.md between its markers

RUN is the run folder of `signoff run signoff/correlator.toml`; its spec/values.csv holds every
row's value at each corner and sample. RUN_CELL are the run folders of the drawn cells' own
configurations (signoff/corr_*.toml). Every row of the configurations is listed, with min,
typical (tt; the mean over samples for a mismatch row, the mean for a row on mean -/+ 3 sigma) and max over tt, ss_cold and ff_hot, and
the netlists it ran on. signoff's values.csv says "schematic" for every top-level run, since
corr_amp and corr_bias are not drawn: the column View below says which cells ran as what, from
the bench (VIEWS), with the conditions of a row that its view does not show (NOTES). A row with
no value in the run is printed as "no value", never left out.
"""
import csv
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")

EXTRACTED = "extracted (core drawn; amp and bias schematic)"
VIEWS = {
    "capture": EXTRACTED, "feedthrough": EXTRACTED, "s11": EXTRACTED, "wakeup": EXTRACTED,
    "pdcurrent": EXTRACTED, "longrange": EXTRACTED, "linearity": EXTRACTED, "b2b": EXTRACTED,
    "window": EXTRACTED, "weights": EXTRACTED,
    "devices": "every device shape of the netlists, one .op each",
    "multam": "extracted (corr_mult, corr_term); corr_bias, corr_amp schematic",
    "swreset": "extracted (corr_sw, corr_bank, corr_mult, corr_term); corr_amp, corr_bias schematic",
    "amploop": "schematic (corr_amp, corr_bias) on the extracted multiplier",
    "biasloop": "schematic (corr_bias, corr_amp) on the extracted multiplier",
    "biaswake": "schematic (corr_bias, corr_amp) on the extracted multiplier",
    "seq": "RTL in ngspice's d_cosim",
    "logic": "RTL (Icarus)",
    "flow": "routed (OpenROAD, sky130hd)",
    "model": "model against extracted",
    "mult_cell": "extracted (corr_mult); corr_term, corr_bias, corr_amp schematic",
    "term_cell": "extracted (corr_term, corr_mult); corr_bias, corr_amp schematic",
    "bank_cell": "extracted (corr_bank)",
    "sw_cell": "extracted (corr_sw, corr_mult); corr_bank, corr_term, corr_bias, corr_amp schematic",
}

# conditions that hold for one row only
NOTES = {
    "back_to_back": "VREF ideal; with VREF from 100 ohm a short capture right after a long one "
                    "misses the 1% bar at ff_hot",
    "pin_shunt": "corr_term and corr_mult without corr_top's route estimates",
}


def rows_of(config):
    """[(spec dict)] of a configuration and the files it includes, in order."""
    cfg = tomllib.loads((ROOT / config).read_text())
    out = []
    inc = cfg.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        out += rows_of(path)
    return out + cfg.get("spec", [])


def values(run):
    """{row: [(where, value)]} from RUN/spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no values of a signoff run")
    out = {}
    with path.open() as fh:
        for rec in csv.DictReader(fh):
            out.setdefault(rec["row"], []).append((rec["where"], float(rec["value"])))
    return out


def fmt(x):
    return f"{x:.4g}"


def limit(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if spec.get("stretch") and lo is None and hi is None:
        return "no bar (stretch)"
    if lo is not None and hi is not None:
        text = f"{fmt(lo)} to {fmt(hi)}"
    elif lo is not None:
        text = f">= {fmt(lo)}"
    elif hi is not None:
        text = f"<= {fmt(hi)}"
    else:
        text = "none"
    return text + (" (stretch)" if spec.get("stretch") else "")


def table(config, run):
    specs = rows_of(config)
    vals = values(run)
    lines = ["| Row | Limit | Min | Typ (tt) | Max | Unit | Corners | View |",
             "|---|---|---|---|---|---|---|---|"]
    for s in specs:
        got = vals.get(s["name"], [])
        bench = s["figure"].split(".")[0]
        view = "; ".join(x for x in (VIEWS.get(bench, ""), NOTES.get(s["name"])) if x)
        if not got:
            lines.append(f"| {s['name']} | {limit(s)} | no value | | | {s.get('unit', '')} | "
                         f"| {view} |")
            continue
        xs = [v for _, v in got]
        at_tt = [v for w, v in got if w.split()[0].startswith("tt")]
        if s.get("statistic"):
            # signoff's statistic of the samples: one value (mean, sigma), or mean - 3 sigma and
            # mean + 3 sigma (3sigma), whose midpoint is the mean
            typ = statistics.fmean(xs)
            corners = got[0][0]
        elif s.get("samples"):
            typ = statistics.fmean(xs)
            corners = f"tt, {len(xs)} samples (sigma {fmt(statistics.stdev(xs))})" \
                if len(xs) > 1 else "tt"
        else:
            typ = at_tt[0] if at_tt else None
            corners = ", ".join(w for w, _ in got)
        lines.append(f"| {s['name']} | {limit(s)} | {fmt(min(xs))} | "
                     f"{fmt(typ) if typ is not None else ''} | {fmt(max(xs))} | "
                     f"{s.get('unit', '')} | {corners} | {view} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table("signoff/correlator.toml", argv[1]))
        for run in argv[2:]:
            name = Path(run).name
            print(f"\n{name} (signoff/{name}.toml):\n")
            print(table(f"signoff/{name}.toml", run))
    except (OSError, KeyError, ValueError) as exc:
        print(f"meas.datasheet: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
