#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
STAGE = "ihp-sg13g2/ct_control/base"

# Capacitance spread of the kit's extraction rules around the flow's nominal set
CORNERS = {
    "slow": (PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": (PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}

TIMING = r"""
suppress_message STA 1212
read_liberty $::env(CT_LIB)
read_db $::env(CT_ODB)
read_spef $::env(CT_SPEF)
source /opt/signoff/sdc.tcl
set ::clock_tree_built 1
source $::env(CT_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# The SDC's loads reach the reduced nets only after the parasitics are read again.
read_spef $::env(CT_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"

# PLACEMENT AND ROUTING
set block [ord::get_db_block]
set unplaced 0
set cells 0
set cell_area 0
foreach inst [$block getInsts] {
  if {![$inst isPlaced]} { incr unplaced }
  set master [$inst getMaster]
  if {[string match sg13g2_fill_* [$master getName]]} continue
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
set units [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
puts "unplaced_cells = $unplaced"
puts "unrouted_nets = $unrouted"
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f [expr {$cell_area / $units / $units}]]"
puts "core_area_um2 = [format %.1f [expr {[$core dx] * [$core dy] / $units / $units}]]"
"""


def fail(message):
    sys.exit(f"flow: {message}")


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=WORK, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        fail(f"{command[0]} exited with {done.returncode}, see {log.relative_to(ROOT)}")
    return log.read_text()


def figure(pattern, text, where):
    found = re.findall(pattern, text, re.M)
    if not found:
        fail(f"no figure for {pattern!r} in {where}")
    return found[-1]


def route_violations():
    metrics = json.loads((WORK / "logs" / STAGE / "5_2_route.json").read_text())
    try:
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except KeyError as missing:
        fail(f"5_2_route.json has no {missing}")
    if antenna < 0:
        fail("the router's antenna check did not run")

    # The router writes its report even when it is clean.
    report = (WORK / "reports" / STAGE / "5_route_drc.rpt").read_text()
    if report.count("violation type") != drc:
        fail("5_route_drc.rpt disagrees with the router's final count")
    return drc, antenna


def time_corner(name, lib, scale):
    results = WORK / "results" / STAGE
    spef = WORK / "timing" / f"{name}.spef"
    text = (results / "6_final.spef").read_text()
    unit = figure(r"^\*C_UNIT (\S+) PF", text, "6_final.spef")
    spef.write_text(text.replace(f"*C_UNIT {unit} PF", f"*C_UNIT {float(unit) * scale:g} PF", 1))
    env = dict(os.environ, CT_LIB=str(lib), CT_ODB=str(results / "6_final.odb"), CT_SPEF=str(spef),
               CT_SDC=str(FLOW / "constraint.sdc"))
    script = WORK / "timing" / "time.tcl"
    log = run(["openroad", "-no_init", "-exit", str(script)], WORK / "timing" / f"{name}.log", env)
    values = {}
    for key in ("setup_slack_ns", "hold_slack_ns", "unplaced_cells", "unrouted_nets", "cells",
                "cell_area_um2", "core_area_um2"):
        value = float(figure(rf"^{key} = (\S+)$", log, f"timing/{name}.log"))
        if value != value or abs(value) > 1e6:
            fail(f"{key} at {name} is {value}, so nothing was timed")
        values[key] = value
    return values


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "timing").mkdir(parents=True)

    # STOCK FLOW
    # TMPDIR is kept short because Yosys's abc hangs under a long one.
    env = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"FLOW_HOME={FLOW_HOME}", "NUM_CORES=2", "finish"], WORK / "flow.log", env)

    # FIGURES
    drc, antenna = route_violations()
    (WORK / "timing" / "time.tcl").write_text(TIMING)
    corners = {name: time_corner(name, lib, scale) for name, (lib, scale) in CORNERS.items()}
    slow = corners["slow"]
    violations = drc + antenna + int(slow["unplaced_cells"]) + int(slow["unrouted_nets"])

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"unplaced_cells = {int(slow['unplaced_cells'])}")
    print(f"unrouted_nets = {int(slow['unrouted_nets'])}")
    print(f"violations = {violations}")
    for name, values in corners.items():
        print(f"setup_slack_{name}_ns = {values['setup_slack_ns']:.3f}")
        print(f"hold_slack_{name}_ns = {values['hold_slack_ns']:.3f}")
    print(f"setup_slack_ns = {min(v['setup_slack_ns'] for v in corners.values()):.3f}")
    print(f"hold_slack_ns = {min(v['hold_slack_ns'] for v in corners.values()):.3f}")
    print(f"cells = {int(slow['cells'])}")
    print(f"cell_area_um2 = {slow['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {slow['core_area_um2']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except OSError as error:
        fail(str(error))
