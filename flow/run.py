# ---------------------------------------------------------------------------
# run.py -- stock ORFS run of stim_fsm and its figures
# ---------------------------------------------------------------------------

"""Run the stock flow in build/flow, then time and check the routed block."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

SOURCE = Path(__file__).resolve().parent
WORK = Path("build/flow")
RESULTS = Path("results/sky130hd/stim_fsm/base")
REPORTS = Path("reports/sky130hd/stim_fsm/base")
LOGS = Path("logs/sky130hd/stim_fsm/base")
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBRARY / "sky130_fd_sc_hd__ss_n40C_1v44.lib",
    "fast": LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v65.lib",
}
GATE_LATCH = "gate_latch$_DLATCH_N_"

# One corner a session, so that no clock latency mixes the two. The derate
# is not in the SDC that the flow writes, so the source SDC is read again.
TIMING_TCL = r"""
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

puts "figure setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "figure hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"

# Registers without a clock
set clocked [concat [all_registers -clock clk] [all_registers -clock step]]
puts "figure registers [llength [all_registers]]"
puts "figure clocked_registers [llength $clocked]"

# Registers behind the clock gate, traced from the latch through the tree
set block [ord::get_db_block]
set latch [$block findInst $::env(GATE_LATCH)]
set nets [list [[$latch findITerm Q] getNet]]
set visited $nets
set gated {}
while {[llength $nets] > 0} {
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    foreach iterm [$net getITerms] {
        set inst [$iterm getInst]
        if {![$iterm isInputSignal] || $inst == $latch} continue
        if {[[$iterm getMTerm] getName] eq "CLK"} {
            lappend gated [$inst getName]
            continue
        }
        foreach output [$inst getITerms] {
            set next [$output getNet]
            if {[$output isOutputSignal] && $next ne "NULL" && [lsearch -exact $visited $next] < 0} {
                lappend visited $next
                lappend nets $next
            }
        }
    }
}
# A gated register is timed when the clock reaches it through the gate and
# a path through it is checked. The first stage of a synchronizer has no
# checked path at its D pin, only at its Q pin. Names are compared without
# escapes, which odb and OpenSTA place differently.
set clk_registers {}
foreach register [all_registers -clock clk] {
    lappend clk_registers [string map {\\ ""} [get_full_name $register]]
}
set timed 0
foreach register $gated {
    if {[lsearch -exact $clk_registers [string map {\\ ""} $register]] < 0} continue
    foreach pin {D Q} {
        set slack [get_property [get_pins $register/$pin] slack_max]
        if {[string is double -strict $slack] && abs($slack) < 1e6} {
            incr timed
            break
        }
    }
}

puts "figure gated_registers [llength $gated]"
puts "figure gated_registers_timed $timed"

# Nets with pins but no wire
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "figure unrouted_nets $unrouted"
check_antennas
"""


class FlowError(Exception):
    pass


def run_flow(work):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={SOURCE / 'config.mk'}", "NUM_CORES=2", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow exited {result.returncode}, see {work / 'flow.log'}")


def route_drc(work):
    """Violations in the router's report, which must agree with its log."""
    report = work / REPORTS / "5_route_drc.rpt"
    log = work / LOGS / "5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise FlowError(f"missing {report} or {log}")
    listed = sum(1 for line in report.read_text().splitlines()
                 if line.startswith("violation type"))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError(f"no violation count in {log}")
    if int(counts[-1]) != listed:
        raise FlowError(f"{log} ends with {counts[-1]} violations, {report} lists {listed}")
    return listed


def timing(work, corner, liberty):
    script = work / "timing.tcl"
    script.write_text(TIMING_TCL)
    environment = dict(os.environ, RESULTS=str(RESULTS), LIBERTY=str(liberty),
                       SDC=str(SOURCE / "stim_fsm.sdc"), GATE_LATCH=GATE_LATCH)
    result = subprocess.run(["openroad", "-no_init", "-exit", script.name], cwd=work,
                            env=environment, capture_output=True, text=True)
    (work / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} exited {result.returncode}")

    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("figure "):
            _, name, value = line.split()
            found[name] = float(value)
        elif line.startswith("unrouted net "):
            print(line)
    antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", result.stdout)
    if len(antenna) != 1:
        raise FlowError(f"timing at {corner}: antenna count not found")
    found["antenna_nets"] = float(antenna[0])

    expected = ("setup_slack_ns", "hold_slack_ns", "registers", "clocked_registers",
                "gated_registers", "gated_registers_timed", "unrouted_nets")
    missing = [name for name in expected if name not in found]
    if missing or not all(math.isfinite(value) and abs(value) < 1e6 for value in found.values()):
        raise FlowError(f"timing at {corner}: {missing or 'a figure'} missing or unbounded")
    if found["clocked_registers"] != found["registers"]:
        raise FlowError(f"{found['registers'] - found['clocked_registers']:g} registers without a clock")
    if found["gated_registers"] == 0 or found["gated_registers_timed"] != found["gated_registers"]:
        raise FlowError(f"{found['gated_registers_timed']:g} of {found['gated_registers']:g} "
                        "gated registers timed")
    return found


def worst(corners):
    """Least slack and most violations over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    return {
        "setup_slack_ns": min(found["setup_slack_ns"] for found in corners.values()),
        "hold_slack_ns": min(found["hold_slack_ns"] for found in corners.values()),
        "antenna_nets": max(found["antenna_nets"] for found in corners.values()),
        "unrouted_nets": max(found["unrouted_nets"] for found in corners.values()),
    }


def main():
    wall = time.monotonic()
    work = WORK.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work)
        drc = route_drc(work)
        corners = {corner: timing(work, corner, liberty) for corner, liberty in CORNERS.items()}
    except (FlowError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, found in corners.items():
        print(f"{corner}: setup slack {found['setup_slack_ns']:.3f} ns, "
              f"hold slack {found['hold_slack_ns']:.3f} ns, "
              f"{found['gated_registers_timed']:g} of {found['registers']:g} registers "
              f"behind the clock gate, all timed")
    summary = worst(corners)
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {summary['antenna_nets']:g}")
    print(f"unrouted_nets = {summary['unrouted_nets']:g}")
    print(f"violations = {drc + summary['antenna_nets'] + summary['unrouted_nets']:g}")
    print(f"setup_slack_ns = {summary['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {summary['hold_slack_ns']:.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU {children.ru_utime + children.ru_stime:.0f} s, wall {time.monotonic() - wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
