#!/usr/bin/env python3
"""Command bench `flow`: the sequencer (rtl/corr_seq.sv) through the stock OpenROAD flow.

The kit's ORFS flow on sky130hd, as flow/config.mk sets it (constraints: flow/corr_seq.sdc):
Yosys synthesis, floorplan, placement, clock tree, global and detailed routing, repaired at the
slow and fast corners. The work folders lie in $SIGNOFF_DIR when signoff runs this, else in
build/flow (make flow). NUM_CORES is 2 and TMPDIR /tmp whatever the caller set.

Then each corner is timed alone in OpenROAD on the routed design (5_route.odb): that corner's
Liberty, the committed SDC, clocks propagated, parasitics extracted by OpenRCX with the kit's
rules (slow: max RC, fast: min RC), and a 5% derate (cells and nets, late 1.05, early 0.95).
Figures:
  violations      the detailed router's DRC count (5_route_drc.rpt, checked against its log)
                  plus the nets that check_antennas finds on the routed design
  setup_slack_ns  worst of setup, recovery (asynchronous clear) and latch setup, both corners
  hold_slack_ns   worst of hold and removal, both corners
  cells, flow_time_s  extra: instances but fill and tap cells; the make run's wall time
A failed stage, a missing report, an unread number or an untimed endpoint exits non-zero before
any figure is printed.

The routed netlist must also equal the RTL in function, or the bench fails the same way. Yosys
proves it by temporal induction on a miter of the RTL (Yosys's own reader, as the flow reads it)
and the netlist (the cells' functions from the Liberty, clk2fflogic for the latches and
asynchronous clears), both started from the all-zero state that PD leaves. The logic bench's two
Icarus programs (meas/logic.py) then run on the netlist with the kit's functional cell models at
zero delay, where they must give no failure and no unknown bit, power-on from a level included.

Run with NUM_CORES=2 on 2026-12-21 (make flow, then signoff sim of the bench at tt): the make run
took 56 to 108 s, the two timing sessions 4 s, the proof about 6 s (induction closed at length
29) and the two Icarus runs on the netlist 1 s; violations 0, setup 3.97 ns (slow corner: PD at
the latch armed), hold 0.30 ns (fast corner: the count's flops).
"""
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "corr_seq.sdc")

# One corner in one OpenROAD session. OpenSTA's report_worst_slack takes in recovery and removal
# checks (roles of the path group "asynchronous": on this design's synthesized netlist, with a
# draft SDC that put PD's fall at the CLK edge, a removal miss of -0.41 ns was what
# report_worst_slack -min gave). The figures are still taken path end by path end, so that a
# latch's D counts at its own margin, and are checked against report_worst_slack; the script
# fails unless recovery and removal checks are among the path ends.
TIMING_TCL = r"""
read_liberty $::env(T_LIB)
read_db $::env(T_ODB)
read_sdc $::env(T_SDC)
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(T_RCX)
write_spef $::env(T_SPEF)
read_spef $::env(T_SPEF)

# every driver with a load annotated (an unloaded output, such as a half adder's unused sum, has
# no wire to extract)
set rpt $::env(T_RPT)
report_parasitic_annotation -report_unannotated > $rpt
set f [open $rpt]
set txt [read $f]
close $f
if { ![regexp {Found (\d+) unannotated drivers} $txt -> nu]
     || ![regexp {Found 0 partially unannotated drivers} $txt] } { error "parasitics: $txt" }
foreach line [lrange [split $txt "\n"] 1 $nu] {
  set net [get_nets -of_objects [get_pins [string trim $line]]]
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
               [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if { [llength $loads] } { error "no parasitics on [get_full_name $net]" }
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every endpoint constrained, every register clocked, no loop: check_setup's checks, all of them
set errs [sta::check_timing_cmd 1 1 1 1 1 1 1]
if { [llength $errs] } { puts $errs; error "check_setup is not clean" }

# A latch whose D arrives while it is open borrows: OpenSTA gives that end a slack of 0 and
# charges the borrowed time to the paths after the latch (in the figure too). The latch's own
# margin is what it could still borrow: max time borrow less actual time borrow.
proc latch_margin { pin slack } {
  set rpt $::env(T_RPT)
  file delete $rpt
  report_checks -to [get_pins $pin] -path_delay max -format full -digits 4 > $rpt
  set f [open $rpt]
  set txt [read $f]
  close $f
  if { [string first "slack" $txt] < 0 } { error "no report at $pin" }
  if { [regexp {max time borrow\s+(-?[0-9.]+)} $txt -> mx]
       && [regexp {actual time borrow\s+(-?[0-9.]+)} $txt -> ac] } {
    return [expr {$mx - $ac}]
  }
  if { [string first "time borrow" $txt] >= 0 } { error "unread time borrowing at $pin" }
  return $slack
}

foreach {mm name} {max setup min hold} {
  # the worst path to each endpoint, read out before any other report replaces them
  set ends {}
  foreach pe [find_timing_paths -path_delay $mm -group_path_count 100000 -endpoint_path_count 1] {
    lappend ends [list [get_full_name [$pe pin]] [$pe check_role] [expr {[$pe slack] * 1e9}]]
  }
  if { ![llength $ends] } { error "no $name path ends" }
  set worst ""
  set raw ""
  set roles {}
  foreach e $ends {
    lassign $e pin role r
    set s [expr {$role eq "latch setup" ? [latch_margin $pin $r] : $r}]
    if { $worst eq "" || $s < $worst } { set worst $s }
    if { $raw eq "" || $r < $raw } { set raw $r }
    dict incr roles [string map {" " _} $role]
  }
  set rws [expr {[sta::worst_slack_cmd $mm] * 1e9}]
  if { abs($rws - $raw) > 1e-6 } { error "report_worst_slack $mm $rws against the path ends' $raw" }
  puts "roles_$name: [join [dict keys $roles] ,]"
  puts [format "%s_ns: %.4f" $name $worst]
}

if { $::env(T_ANT) } {
  set ant [check_antennas]
  puts "antenna_nets: $ant"
  set cells 0
  foreach inst [[ord::get_db_block] getInsts] {
    if { [[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP} } { incr cells }
  }
  puts "cells: $cells"
}
puts "timing_done"
"""


# The routed netlist as Verilog, fill and tap cells included (they have no ports).
NETLIST_TCL = r"""
read_db $::env(T_ODB)
write_verilog $::env(T_V)
"""

# RTL against the routed netlist. A miter compares the outputs at every step; clk2fflogic turns
# the flops, their asynchronous clears and the latches into logic on one global step, so an input
# may change at any step. -set-init-zero starts both from the state that PD leaves. Fill and tap
# cells have no function and go; any other cell left without one fails. An induction that has not
# closed by maxsteps fails the run.
EQUIV_YS = r"""
read_verilog -sv {rtl}
proc
opt_clean
rename corr_seq gold
design -stash gold
read_liberty -ignore_miss_func {lib}
read_verilog {netlist}
hierarchy -top corr_seq
flatten
delete t:sky130_fd_sc_hd__fill_* t:sky130_fd_sc_hd__tapvpwrvgnd_*
select -assert-none t:sky130_fd_sc_hd__*
opt_clean
rename corr_seq gate
design -stash gate
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_outputs gold gate miter
hierarchy -top miter
clk2fflogic
opt_clean
sat -verify -tempinduct -prove trigger 0 -set-init-zero -seq 1 -maxsteps 40 miter
"""


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, env, log):
    with open(log, "w") as f:
        p = subprocess.run(cmd, env=env, stdout=f, stderr=subprocess.STDOUT, cwd=os.path.dirname(log))
    if p.returncode != 0:
        with open(log) as f:
            tail = f.read()[-3000:]
        fail(f"{' '.join(cmd[:3])} ... exited {p.returncode}; {log}:\n{tail}")
    with open(log) as f:
        return f.read()


def one(pattern, text, what):
    m = re.findall(pattern, text, re.M)
    if len(m) != 1:
        fail(f"{what}: {len(m)} matches of {pattern!r}")
    return m[0]


def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail(f"no ORFS Makefile in {flow_home}")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool}")
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, sub), ignore_errors=True)
    env = dict(os.environ, FLOW_HOME=flow_home, NUM_CORES="2", TMPDIR="/tmp",
               PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}"]

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "CORNERS", "SLOW_LIB_FILES",
             "FAST_LIB_FILES", "SLOW_RCX_RULES", "FAST_RCX_RULES"]
    text = run(make + [f"print-{n}" for n in names], env, os.path.join(work, "flow_vars.log"))
    v = {n: one(rf"^{n}: (.*)$", text, n).strip() for n in names}
    corners = v["CORNERS"].split()
    if corners != ["slow", "fast"]:
        fail(f"CORNERS is {corners}, not slow fast")

    t0 = time.monotonic()
    run(make + ["route"], env, os.path.join(work, "flow_make.log"))
    flow_s = time.monotonic() - t0

    # OpenSTA only warns of an SDC line it can't apply (a clock or port it doesn't find) and
    # goes on without it: in the flow's stages, as in the timing below, that fails the run
    logs = sorted(os.listdir(v["LOG_DIR"]))
    if "5_2_route.log" not in logs:
        fail(f"no routing log in {v['LOG_DIR']}")
    for name in logs:
        if name.endswith(".log"):
            with open(os.path.join(v["LOG_DIR"], name)) as f:
                bad = [line for line in f if re.match(r"\[(WARNING STA|ERROR)", line)]
            if bad:
                fail(f"{name}: {''.join(bad[:5])}")

    # Yosys's reader keeps PD as the latches' reset (dlrtp); a plain latch (dlxtp, or the
    # isolation latch) means PD went into a gate and a data pin that move together
    with open(os.path.join(v["RESULTS_DIR"], "1_2_yosys.v")) as f:
        plain = re.findall(r"sky130_fd_sc_hd__(?:dlx\w+|lpflow_inputisolatch_\d+)", f.read())
    if plain:
        fail(f"synthesis made latches without reset: {plain}")

    # the detailed router's count: its last report against the last count in its log
    rpt = os.path.join(v["REPORTS_DIR"], "5_route_drc.rpt")
    log = os.path.join(v["LOG_DIR"], "5_2_route.log")
    if not (os.path.isfile(rpt) and os.path.isfile(log)):
        fail(f"missing {rpt} or {log}")
    with open(rpt) as f:
        drc = sum(1 for line in f if line.startswith("violation type"))
    with open(log) as f:
        counts = re.findall(r"Number of violations = (\d+)", f.read())
    if not counts:
        fail(f"no violation count in {log}")
    if int(counts[-1]) != drc:
        fail(f"{rpt} lists {drc} violations, {log} ends at {counts[-1]}")

    odb = os.path.join(v["RESULTS_DIR"], "5_route.odb")
    if not os.path.isfile(odb):
        fail(f"missing {odb}")
    tcl = os.path.join(work, "flow_timing.tcl")
    with open(tcl, "w") as f:
        f.write(TIMING_TCL)
    res = {}
    for c in corners:
        lib = v[f"{c.upper()}_LIB_FILES"]
        rcx = v[f"{c.upper()}_RCX_RULES"]
        for path in lib.split() + [rcx]:
            if not os.path.isfile(path):
                fail(f"missing {path}")
        if len(lib.split()) != 1:
            fail(f"{c}: one Liberty file expected, got {lib}")
        tenv = dict(env, T_LIB=lib, T_RCX=rcx, T_ODB=odb, T_SDC=SDC,
                    T_SPEF=os.path.join(work, f"flow_{c}.spef"),
                    T_RPT=os.path.join(work, f"flow_{c}_latch.rpt"), T_ANT="1" if c == "slow" else "0")
        out = run(["openroad", "-no_splash", "-no_init", "-threads", "2", "-exit", tcl], tenv,
                  os.path.join(work, f"flow_timing_{c}.log"))
        one(r"^(timing_done)$", out, f"{c} timing")
        bad = re.findall(r"^(?:\[(?:WARNING|ERROR) |Warning: |Error: ).*$", out, re.M)
        if bad:
            fail(f"{c} timing: " + "; ".join(bad[:5]))
        res[c] = {k: float(one(rf"^{k}_ns: (-?[0-9.]+)$", out, f"{c} {k}")) for k in ("setup", "hold")}
        for k, need in (("setup", ("recovery",)), ("hold", ("removal",))):
            roles = one(rf"^roles_{k}: (.*)$", out, f"{c} roles").split(",")
            for r in need + (k,):
                if r not in roles:
                    fail(f"{c}: no {r} check among the {k} path ends ({roles})")
        if c == "slow":
            ant = int(one(r"^antenna_nets: (\d+)$", out, "check_antennas"))
            cells = int(one(r"^cells: (\d+)$", out, "cell count"))

    # the routed netlist against the RTL: a proof, then the logic bench on the kit's cell models
    netlist = os.path.join(work, "flow_route.v")
    tcl = os.path.join(work, "flow_netlist.tcl")
    with open(tcl, "w") as f:
        f.write(NETLIST_TCL)
    run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", tcl],
        dict(env, T_ODB=odb, T_V=netlist), os.path.join(work, "flow_netlist.log"))
    if not os.path.isfile(netlist):
        fail(f"missing {netlist}")
    ys = os.path.join(work, "flow_equiv.ys")
    with open(ys, "w") as f:
        f.write(EQUIV_YS.format(rtl=os.path.join(ROOT, "rtl", "corr_seq.sv"),
                                lib=v["SLOW_LIB_FILES"], netlist=netlist))
    out = run(["yosys", "-s", ys], env, os.path.join(work, "flow_equiv.log"))
    one(r"^(Induction step proven: SUCCESS!)$", out, "equivalence proof")
    depth = re.findall(r"^\*\* Trying induction with length (\d+) \*\*$", out, re.M)[-1]

    cells_v = os.path.join(env["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    design = [os.path.join(cells_v, "primitives.v"), os.path.join(cells_v, "sky130_fd_sc_hd.v"), netlist]
    gates = os.path.join(work, "gates")
    os.makedirs(gates, exist_ok=True)
    sys.path.insert(0, ROOT)
    from meas import logic
    try:
        # the netlist has no timescale of its own and takes the cell models'
        gate_failures, gate_unknowns, tb, rs = logic.run_both(
            logic.Path(gates), design, ["-DFUNCTIONAL", "-DUNIT_DELAY=", "-Wno-timescale"])
    except (logic.LogicError, OSError) as err:
        fail(f"logic bench on the routed netlist: {err}")
    if gate_failures or gate_unknowns:
        fail(f"logic bench on the routed netlist: failures {gate_failures}, unknowns "
             f"{gate_unknowns}; logs in {gates}")

    setup = min(r["setup"] for r in res.values())
    hold = min(r["hold"] for r in res.values())
    for c in corners:
        print(f"# {c}: setup {res[c]['setup']:.4f} ns, hold {res[c]['hold']:.4f} ns")
    print(f"# routing DRC {drc}, antenna nets {ant}")
    print(f"# routed netlist equal to the RTL: induction closed at length {depth}; logic bench on "
          f"it: {tb['cases'][0].group(1)} cases, {rs['samples'][0].group(1)} power-on samples, "
          f"0 failures, 0 unknowns")
    print(f"violations = {drc + ant}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"flow_time_s = {flow_s:.0f}")


if __name__ == "__main__":
    main()
