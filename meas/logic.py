"""Logic bench (architecture section 6, logic), a signoff command bench with no corners.

Compiles and runs two Icarus programs around rtl/corr_seq.sv (bench/logic/):
  corr_seq_tb        the self-checking bench against the reference model corr_seq_ref,
                     directed cases and fixed-seed random sequences: prints failures;
  corr_seq_reset_tb  power-on runs of eight copies, some with PD or RST high from time zero
                     with no event: prints the unknown output bits after each copy's first
                     clearing level, and the copies that end with the wrong windows, DONE or SEL.
The figure failures is the bench's failures plus the power-on run's wrong results; unknowns is
the power-on run's unknown bits.
Each log is read line by line against the forms that its bench writes; a compile error or
warning, a non-zero exit of vvp, a line of no known form, a figure line missing or repeated,
a missing end marker, or a count that disagrees with the lines behind it is an error: the
bench then prints no figure and exits non-zero.

Run by signoff from the project's root, working in $SIGNOFF_DIR; `make logic` runs it into
build/logic (--out). Prints failures and unknowns, or exits non-zero.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "corr_seq.sv"]
BENCH = ROOT / "bench" / "logic"
IVERILOG = ["iverilog", "-g2012", "-Wall"]


class LogicError(Exception):
    """A program of the bench did not run to a figure that can be trusted."""


# each program's bench files, compiled after the design's sources
PROGRAMS = {
    "corr_seq_tb": [BENCH / "corr_seq_ref.sv", BENCH / "corr_seq_tb.sv"],
    "corr_seq_reset_tb": [BENCH / "corr_seq_reset_tb.sv"],
}

T = r"(\d+\.\d{3}) ns"
TB_FORMS = {
    "case": re.compile(r"^case (\w+)$"),
    "mismatch": re.compile(rf"^mismatch at {T}, case (\w+), (EN|SEL|DONE): expected ([01]), got ([01xz])$"),
    "undecided": re.compile(rf"^undecided at {T}, case (\w+), (EN|SEL|DONE): the reference model has no value$"),
    "short": re.compile(rf"^short case at {T}, case (\w+): .+$"),
    "checked": re.compile(r"^checked (\w+): (\d+) comparisons, DONE rises: (\d+) in short range, (\d+) in long$"),
    "cases": re.compile(r"^cases run: (\d+) of (\d+)$"),
    "figure": re.compile(r"^failures = (\d+)$"),
    "end": re.compile(r"^end of logic bench$"),
}
RESET_FORMS = {
    "power-on": re.compile(rf"^power-on at {T}, (\w+): EN [01xz], SEL [01xz], DONE [01xz]$"),
    "unknown": re.compile(rf"^unknown at {T}, sample (\w+), (\w+), (EN|SEL|DONE): [xz]$"),
    "result": re.compile(r"^result (\w+): windows (\d+) of (\d+), DONE ([01xz]), SEL ([01xz]) of ([01])$"),
    "samples": re.compile(r"^samples: (\d+) of (\d+)$"),
    "results": re.compile(r"^results: (\d+) of (\d+)$"),
    "figure": re.compile(r"^unknowns = (\d+)$"),
    "wrong": re.compile(r"^wrong results = (\d+)$"),
    "end": re.compile(r"^end of reset bench$"),
}


def classify(text, forms, name):
    """{form: [match, ...]} of every line of a log; any line of no form raises."""
    lines = text.splitlines()
    if not lines:
        raise LogicError(f"{name}: empty log")
    found = {key: [] for key in forms}
    for number, line in enumerate(lines, 1):
        for key, form in forms.items():
            m = form.match(line)
            if m:
                found[key].append(m)
                break
        else:
            raise LogicError(f"{name}: line {number} of no known form: {line!r}")
    if len(found["end"]) != 1 or not forms["end"].match(lines[-1]):
        raise LogicError(f"{name}: the end marker is not the last line, once")
    if len(found["figure"]) != 1:
        raise LogicError(f"{name}: {len(found['figure'])} figure lines, one expected")
    return found


def read_failures(text):
    """failures from corr_seq_tb's log, checked against the lines behind it."""
    found = classify(text, TB_FORMS, "corr_seq_tb")
    if len(found["cases"]) != 1:
        raise LogicError("corr_seq_tb: no single 'cases run' line")
    run, planned = (int(g) for g in found["cases"][0].groups())
    if planned == 0:
        raise LogicError("corr_seq_tb: no case planned")
    if len(found["checked"]) != run or len(found["case"]) < run:
        raise LogicError(f"corr_seq_tb: {run} cases said run, {len(found['case'])} begun, "
                         f"{len(found['checked'])} checked")
    failures = int(found["figure"][0].group(1))
    listed = len(found["mismatch"]) + len(found["undecided"]) + len(found["short"])
    if failures != listed + abs(planned - run):
        raise LogicError(f"corr_seq_tb: failures {failures}, but {listed} failure lines and "
                         f"{abs(planned - run)} cases missing")
    return failures, found


def wrong_result(m):
    """True when a result line's copy missed its windows, DONE or SEL."""
    windows, planned, done, sel, sel_planned = m.groups()[1:]
    return windows != planned or done != "1" or sel != sel_planned


def read_unknowns(text):
    """unknowns and wrong results from corr_seq_reset_tb's log, checked against the lines
    behind them."""
    found = classify(text, RESET_FORMS, "corr_seq_reset_tb")
    if len(found["samples"]) != 1 or len(found["results"]) != 1 or len(found["wrong"]) != 1:
        raise LogicError("corr_seq_reset_tb: no single 'samples', 'results' or 'wrong results' line")
    taken, planned = (int(g) for g in found["samples"][0].groups())
    if planned == 0 or taken != planned:
        raise LogicError(f"corr_seq_reset_tb: {taken} of {planned} samples taken")
    given, copies = (int(g) for g in found["results"][0].groups())
    names = [m.group(1) for m in found["result"]]
    if copies == 0 or given != copies or len(names) != copies or len(set(names)) != copies:
        raise LogicError(f"corr_seq_reset_tb: {given} of {copies} results said given, "
                         f"{len(names)} result lines for {len(set(names))} copies")
    unknowns = int(found["figure"][0].group(1))
    if unknowns != len(found["unknown"]):
        raise LogicError(f"corr_seq_reset_tb: unknowns {unknowns}, but "
                         f"{len(found['unknown'])} unknown lines")
    wrong = int(found["wrong"][0].group(1))
    if wrong != sum(wrong_result(m) for m in found["result"]):
        raise LogicError(f"corr_seq_reset_tb: wrong results {wrong}, but "
                         f"{sum(wrong_result(m) for m in found['result'])} wrong result lines")
    return unknowns, wrong, found


def build_and_run(out, top, design=RTL, flags=()):
    """Compile one program around the design's sources into out and run it; its log's text."""
    vvp = out / f"{top}.vvp"
    vvp.unlink(missing_ok=True)
    sources = [Path(src) for src in design] + PROGRAMS[top]
    for src in sources:
        if not src.is_file():
            raise LogicError(f"{top}: {src} is missing")
    comp = subprocess.run(IVERILOG + list(flags) + ["-s", top, "-o", str(vvp)] + [str(s) for s in sources],
                          cwd=out, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    said = (comp.stdout + comp.stderr).strip()
    (out / f"{top}.compile.log").write_text(said + "\n" if said else "")
    if comp.returncode != 0 or said or not vvp.is_file():
        raise LogicError(f"{top}: iverilog exit {comp.returncode}: {said or 'no output file'}")
    log = out / f"{top}.log"
    with log.open("w") as fh:
        res = subprocess.run(["vvp", "-n", str(vvp)], cwd=out, stdout=fh,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text()
    if res.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise LogicError(f"{top}: vvp exit {res.returncode}; see {log}\n{tail}")
    return text


def run_both(out, design=RTL, flags=()):
    """Both programs around the design: (failures, unknowns, the bench's and the power-on run's
    lines). failures counts the power-on run's wrong results too."""
    failures, tb = read_failures(build_and_run(out, "corr_seq_tb", design, flags))
    unknowns, wrong, rs = read_unknowns(build_and_run(out, "corr_seq_reset_tb", design, flags))
    return failures + wrong, unknowns, tb, rs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="working folder (default: $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("logic: no working folder (--out, or $SIGNOFF_DIR from signoff)", file=sys.stderr)
        return 2
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        failures, unknowns, tb, rs = run_both(out)
    except (LogicError, OSError) as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1
    run, planned = tb["cases"][0].groups()
    taken, _ = rs["samples"][0].groups()
    copies, _ = rs["results"][0].groups()
    print(f"logic: {run} of {planned} cases, {taken} power-on samples of {copies} copies; "
          f"logs in {out}", file=sys.stderr)
    for m in (tb["mismatch"] + tb["undecided"] + tb["short"])[:20]:
        print(f"logic: {m.group(0)}", file=sys.stderr)
    for m in [m for m in rs["result"] if wrong_result(m)] + rs["unknown"][:20]:
        print(f"logic: {m.group(0)}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
