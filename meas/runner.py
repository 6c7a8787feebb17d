"""Runs of the signoff command benches that need several ngspice runs of the whole IP.

d_cosim's Icarus co-simulation runs once per ngspice process ("This VVP simulation has already
run and can not be reused"), so a bench that needs several analyses of the top level (the
wake-up grid, S11 of each pin) writes one deck per analysis and runs them side by side, one
ngspice thread each, in signoff's run folder with signoff's header (models, corner, seed) and
netlist (the leaf cells).
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas import post

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "corr_seq_cosim.vvp"
WORKERS = 4  # ngspice runs side by side, one thread each
FAILURE_MARKS = ("Error", "error:", "Timestep too small", "aborted", "singular",
                 "already run", "mismatched XSPICE")


def preamble(title, stimulus):
    """Title and include section of a top-level deck: signoff's header and cells, the
    stimulus, the fixture, corr_top and the sequencer's d_cosim model."""
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {stimulus}",
        f".include {ROOT}/bench/fixture.sp",
        f".include {ROOT}/spice/corr_top.spice",
        '.model corr_seq_vlog d_cosim simulation="ivlng" delay=200p sim_args=["./corr_seq.vvp"]',
    ]) + "\n"


def capture_control(stem, inner=(), sources=()):
    """Probes and control section of a top-level capture transient: OUT, WIN, RST, EN, the
    inner nets of corr_top named in inner (b, z, ...) and the currents of the fixture's sources
    named in sources (vref, vdd: i(vvref), i(vvdd) as ivref, ivdd), written to stem.txt."""
    nets = ["out", "win", "rst", "en", *inner, *[f"i{s}" for s in sources]]
    probe = {"out": "v(out)", "win": "v(win)", "rst": "v(rst)", "en": "v(xdut.en)"}
    probe.update({n: f"v(xdut.{n})" for n in inner})
    probe.update({f"i{s}": f"i(v{s})" for s in sources})
    return "\n".join([
        "*---------------------------------------------------------------- probes",
        ".save " + " ".join(probe[n] for n in nets),
        "*---------------------------------------------------------------- control",
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        "tran 10p $&tstop 0 1n",
        *[f"let {n} = {probe[n]}" for n in nets],
        f"wrdata {stem}.txt {' '.join(nets)}",
        ".endc", ".end"]) + "\n"


def _run(rundir, stem):
    log = rundir / f"{stem}.log"
    with log.open("w") as fh:
        res = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=rundir, stdout=fh,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text()
    bad = [m for m in FAILURE_MARKS if m in text]
    if res.returncode != 0 or bad:
        return f"{stem}: ngspice exit {res.returncode}, {', '.join(bad) or 'no mark'}; see {log}"
    return None


def run_all(rundir, decks):
    """Write {stem: deck text} into rundir and run each with ngspice; return the failures."""
    rundir = Path(rundir)
    if not VVP.is_file():
        return [f"{VVP} is missing (make rtl)"]
    link = rundir / "corr_seq.vvp"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(VVP)
    for stem, text in decks.items():
        (rundir / f"{stem}.sp").write_text(text)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return [e for e in pool.map(lambda s: _run(rundir, s), decks) if e]


def command_bench(bench, make_decks):
    """Main of a command bench: write and run make_decks(rundir) in signoff's run folder, then
    print the bench's figures from the records (meas.post); non-zero on any failure."""
    rundir = Path(os.environ["SIGNOFF_DIR"])
    errors = run_all(rundir, make_decks(rundir))
    if errors:
        print(f"{bench}: " + "\n".join(errors), file=sys.stderr)
        return 1
    return post.report(bench, rundir)
