"""The feedthrough bench's fixed-seed mismatch samples at each of CI's corners, once, outside CI.

    python3 -m meas.samples OUTDIR RECORD [-j CORES] [--record-only]

Runs `signoff sim signoff/correlator.toml feedthrough --corner tt,ss_cold,ff_hot --samples 30`
into OUTDIR/run (CI runs the samples at tt only), reads every sample's run folder and writes
RECORD (markdown, generated: it names this script, the commit and the date) with every sample
that failed: its corner, seed and error.  A sample passes only when its post script printed
each figure of FIGURES once as a finite number.  A missing folder, a stopped ngspice, a failed
post script or a garbled figure is a failure, never a skip.  Exits 1 after writing RECORD when
any sample failed or signoff could not run.
"""
import argparse
import csv
import math
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

from meas.crossings import commit
from meas.records import RecordError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/correlator.toml"
BENCH = "feedthrough"
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 30
# what meas/post.py feedthrough prints for one sample
FIGURES = ("feedthrough_pct", "response_mv", "quiet_offset_mv", "quiet_long_offset_mv",
           "out_margin_mv")

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
SEED_LINE = re.compile(r"^\.option\b.*\bseed=(\d+)", re.M | re.I)
# ngspice's own words when a run stops
STOP_MARKS = ("Error:", "Timestep too small", "aborted", "singular matrix")
# signoff's summary of a corner's samples
SUMMARY = re.compile(r"^%s (\S+) mismatch: (\d+) of (\d+) runs failed" % BENCH, re.M)


def figures(text):
    """{figure: value} from a post script's output; refuses a garbled line, a missing,
    repeated or unknown figure and a value that is not a finite number."""
    out = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = FIGURE_LINE.match(line.strip())
        if not m:
            raise RecordError(f"garbled line {line.strip()[:60]!r}")
        name, value = m.groups()
        if name not in FIGURES:
            raise RecordError(f"unknown figure {name}")
        if name in out:
            raise RecordError(f"{name} printed twice")
        try:
            out[name] = float(value)
        except ValueError:
            raise RecordError(f"{name} = {value} is not a number") from None
        if not math.isfinite(out[name]):
            raise RecordError(f"{name} = {value}")
    missing = [f for f in FIGURES if f not in out]
    if missing:
        raise RecordError("no " + ", ".join(missing))
    return out


def stopped(text):
    """ngspice's errors in a run log, joined, or None when it names none."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if any(mark in line for mark in STOP_MARKS) and line not in lines:
            lines.append(line.removeprefix("doAnalyses: "))
    return "; ".join(lines[:3]) if lines else None


def seed(text):
    """The mismatch seed that signoff set in a sample's deck."""
    m = SEED_LINE.search(text)
    if not m:
        raise RecordError("no seed in the deck")
    return int(m.group(1))


def sample(folder):
    """(seed or None, {figure: value} or None, error or None) of one sample's run folder."""
    if not folder.is_dir():
        return None, None, "no run folder"
    try:
        deck_seed = seed((folder / "run.sp").read_text())
    except (OSError, RecordError) as exc:
        return None, None, f"deck: {exc}"
    log = folder / "run.log"
    if not log.is_file():
        return deck_seed, None, "no run.log: ngspice did not run"
    error = stopped(log.read_text(errors="replace"))
    if error:
        return deck_seed, None, error
    post = folder / "post.log"
    if not post.is_file():
        return deck_seed, None, "no post.log: the post script did not run"
    try:
        return deck_seed, figures(post.read_text(errors="replace")), None
    except RecordError as exc:
        return deck_seed, None, f"post.log: {exc}"


def collect(rundir, corners=None, samples=None):
    """[(corner, sample, seed, figures, error)] of every sample the run was asked for."""
    spec = Path(rundir) / "spec" / BENCH
    return [(corner, n, *sample(spec / f"{corner}_sample_{n}"))
            for corner in corners or CORNERS for n in range(1, (samples or SAMPLES) + 1)]


def check_summary(rows, log):
    """Refuses a count of failures that disagrees with signoff's own summary of a corner."""
    for corner, failed, total in SUMMARY.findall(log):
        mine = [r for r in rows if r[0] == corner]
        if not mine:
            continue
        if int(total) != len(mine) or int(failed) != sum(1 for r in mine if r[4]):
            raise RecordError(f"signoff counts {failed} of {total} failed at {corner}, the run "
                              f"folders {sum(1 for r in mine if r[4])} of {len(mine)}")


def values(rundir):
    """signoff's rows of the run (spec/values.csv) by row and corner: [(row, corner, text,
    unit)], a row of one figure a sample as its least and greatest over the corner's samples."""
    path = Path(rundir) / "spec" / "values.csv"
    if not path.is_file():
        return []
    groups = {}
    with path.open() as fh:
        for r in csv.DictReader(fh):
            corner, _, rest = r["where"].partition(" ")
            each = re.fullmatch(r"sample \d+", rest.strip()) is not None
            key = (r["row"], corner.rstrip(","))
            groups.setdefault(key, (each, r["unit"], []))[2].append(float(r["value"]))
    out = []
    for (row, corner), (each, unit, vals) in groups.items():
        n = len(vals)
        text = (f"{min(vals):.4g} to {max(vals):.4g} over {n} sample{'s' * (n != 1)}" if each
                else " / ".join(f"{v:.4g}" for v in vals))
        out.append((row, corner, text, unit))
    return out


def record(rows, rows_values, ran_on, corners=None, note=None):
    """The markdown record."""
    corners = corners or CORNERS
    failed = [r for r in rows if r[4]]
    counts = "\n".join(
        f"| {c} | {sum(1 for r in rows if r[0] == c)} | {sum(1 for r in failed if r[0] == c)} |"
        for c in corners)
    text = f"""# Mismatch samples at CI's corners

Generated by meas/samples.py (`make samples`) from a run at commit {ran_on} on {date.today()};
do not edit. The feedthrough bench's {SAMPLES} fixed-seed mismatch samples (signoff/correlator.toml,
the rows that share its transients) ran once at each of CI's corners through `signoff sim`,
outside CI, which runs them at tt only. A sample fails when it gives no figure: ngspice stopped
(no operating point, a time step too small), its post script did not run or printed a garbled
figure, or its run folder is missing.

| Corner | Samples | Failed |
|---|---|---|
{counts}
"""
    if note:
        text += f"\n{note}\n"
    text += "\n## Failed samples\n\n"
    if failed:
        text += "| Corner | Sample | Seed | Error |\n|---|---|---|---|\n" + "\n".join(
            f"| {c} | {n} | {s if s is not None else 'unknown'} | {e.replace('|', '/')} |"
            for c, n, s, _, e in failed) + "\n"
    else:
        text += "None.\n"
    text += ("\n## The rows at each corner\n\nFrom signoff's spec/values.csv of the run; "
             "feedthrough is mean - 3 sigma / mean + 3 sigma.\n\n")
    if rows_values:
        text += "| Row | Corner | Value | Unit |\n|---|---|---|---|\n" + "\n".join(
            f"| {row} | {corner} | {value} | {unit} |" for row, corner, value, unit in rows_values
        ) + "\n"
    else:
        text += "None: signoff measured no row (a sample failed, or the run did not finish).\n"
    return text


def run(outdir, cores):
    """signoff sim of the bench's samples at the corners; (exit code, its output)."""
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / "commit.txt").write_text(commit() + "\n")
    cmd = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS),
           "--samples", str(SAMPLES), "-j", str(cores), "--out", str(outdir / "run")]
    print(" ".join(cmd), flush=True)
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    log = res.stdout + res.stderr
    (outdir / "samples.log").write_text(log)
    return res.returncode, log


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.samples")
    parser.add_argument("outdir")
    parser.add_argument("record")
    parser.add_argument("-j", type=int, default=3)
    parser.add_argument("--record-only", action="store_true",
                        help="write the record from the run folders already in OUTDIR")
    args = parser.parse_args(argv[1:])
    outdir = Path(args.outdir).resolve()
    try:
        if args.record_only:
            log = (outdir / "samples.log").read_text()
            code = None
        else:
            code, log = run(outdir, args.j)
        rows = collect(outdir / "run")
        check_summary(rows, log)
        ran_on = (outdir / "commit.txt").read_text().strip()
    except (OSError, RecordError) as exc:
        print(f"meas.samples: {exc}", file=sys.stderr)
        return 1
    # a missed row exits 1 too; any other exit means signoff itself did not finish
    note = None if code in (None, 0, 1) else \
        f"signoff sim exited {code}: the run did not finish (OUTDIR/samples.log)."
    Path(args.record).write_text(record(rows, values(outdir / "run"), ran_on, note=note))
    failed = [r for r in rows if r[4]]
    for c, n, s, _, e in failed:
        print(f"failed: {c} sample {n} (seed {s}): {e}")
    print(f"{len(rows)} samples, {len(failed)} failed")
    return 1 if failed or note else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
