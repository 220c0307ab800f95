#!/usr/bin/env python3
"""Route orgel_ctrl through the kit's stock ORFS flow, time it at the slow and fast corners and take its power."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "orgel_ctrl.sdc"
ACTIVITY_TB = ROOT / "flow" / "activity_tb.sv"

sys.path.insert(0, str(ROOT / "benches"))
import controller_power  # noqa: E402
DESIGN = "orgel_ctrl"
PLATFORM = "ihp-sg13g2"
THREADS = 2
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
FLOW_MINUTES = 40


class FlowError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def run(command, log, cwd, minutes, env=None):
    """Run a command with its output in log; a non-zero exit or a time-out is an error."""
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=output,
                                    stderr=subprocess.STDOUT, env=env, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{Path(command[0]).name} ran over {minutes} minutes (log {log})") from None
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{Path(command[0]).name} exited {result.returncode} (log {log}):\n{tail}")
    return text


# REPORTS

def route_violations(drc_report, route_log):
    """Detailed-route DRC violations plus the antenna nets that the check after routing finds."""
    for path in (drc_report, route_log):
        if not Path(path).is_file():
            raise FlowError(f"{path} is missing")
    drc = len(re.findall(r"^\s*violation type:", Path(drc_report).read_text(), re.M))
    log = Path(route_log).read_text()
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError(f"{route_log} reports no violation count, so the detailed router did not finish")
    if int(counts[-1]) != drc:
        raise FlowError(f"the router's log ends with {counts[-1]} violations and its report lists {drc}")
    # The antenna check's report file stays empty when it finds nothing, so its count is read from the log.
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log.split("Number of violations =")[-1])
    if not nets:
        raise FlowError(f"{route_log} has no antenna check after routing")
    return drc + int(nets[-1])


def worst_slacks(text):
    """(setup, hold) worst slack in ns from the sta log of one corner, which prints it in seconds."""
    found = {}
    for kind in ("setup", "hold"):
        values = re.findall(rf"^{kind}_slack_s (-?[\d.]+(?:e[-+]?\d+)?)\s*$", text, re.M | re.I)
        if len(values) != 1:
            raise FlowError(f"the timing log has {len(values)} {kind} slack lines, not one")
        found[kind] = float(values[0]) * 1e9
        # an unconstrained design reports a slack of about 1e30 s
        if abs(found[kind]) > 1e6:
            raise FlowError(f"the {kind} slack is {values[0]} s, so no path was timed")
    endpoints = re.findall(r"^timed_endpoints (\d+)\s*$", text, re.M)
    if not endpoints or int(endpoints[-1]) == 0:
        raise FlowError("no endpoint was timed")
    return found["setup"], found["hold"]


def total_power_w(text):
    """Total power in W from OpenSTA's report, read as the channel bench reads it."""
    try:
        return controller_power.total_power_w(text)
    except controller_power.PowerError as error:
        raise FlowError(str(error)) from None


# STEPS

def route(work, flow_home, minutes):
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"{flow_home} holds no ORFS Makefile")
    results = work / "results" / PLATFORM / DESIGN / "base"
    command = [tool("make"), "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"FLOW_ROOT={ROOT}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", str(results / "6_final.v")]
    run(command, work / "flow.log", ROOT, minutes)
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow ended without {results / name}")
    return results


def timing(work, results, libs):
    slacks = {}
    for corner in ("slow", "fast"):
        script = work / f"timing_{corner}.tcl"
        script.write_text(f"""read_liberty {libs / CORNER_LIBS[corner]}
read_verilog {results / '6_final.v'}
link_design {DESIGN}
read_sdc {SDC}
read_spef {results / '6_final.spef'}
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_s [sta::worst_slack_cmd max]"
puts "hold_slack_s [sta::worst_slack_cmd min]"
puts "timed_endpoints [llength [sta::endpoints]]"
""")
        text = run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], work / f"timing_{corner}.log", work, 5)
        slacks[corner] = worst_slacks(text)
    return slacks


def power(work, results, libs):
    folder = work / "power"
    folder.mkdir(exist_ok=True)
    typical = libs / CORNER_LIBS["typical"]

    # Cell models from the same Liberty, since the kit's own Verilog views hold specify paths that Icarus refuses
    cells = folder / "cells.v"
    run([tool("yosys"), "-q", "-p", f"read_liberty -ignore_miss_func {typical}; write_verilog -noattr {cells}"],
        folder / "cells.log", folder, 5)
    image = folder / "activity.vvp"
    run([tool("iverilog"), "-g2012", "-s", "activity_tb", "-o", str(image), str(cells), str(ACTIVITY_TB),
         str(results / "6_final.v")], folder / "iverilog.log", folder, 5)
    log = run([tool("vvp"), "-n", str(image)], folder / "activity.log", folder, 10)
    if "activity_tb: window" not in log or not (folder / "activity.vcd").is_file():
        raise FlowError(f"the activity run wrote no window (log {folder / 'activity.log'})")
    calibration = re.search(r"calibrated to (TRIM \d+ CODE \d+ ZERO \d+)", log)

    script = folder / "power.tcl"
    script.write_text(f"""read_liberty {typical}
read_verilog {results / '6_final.v'}
link_design {DESIGN}
read_sdc {SDC}
read_spef {results / '6_final.spef'}
set_propagated_clock [all_clocks]
read_vcd -scope activity_tb/dut {folder / 'activity.vcd'}
report_activity_annotation
report_power
""")
    text = run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], folder / "power.log", folder, 5)
    return total_power_w(text), calibration[1] if calibration else ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="folder of the flow's outputs, emptied first (default build/flow)")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", ""))
    parser.add_argument("--minutes", type=float, default=FLOW_MINUTES, help="time limit of the flow itself")
    args = parser.parse_args(argv)
    try:
        if not args.flow_home:
            raise FlowError("FLOW_HOME is not set, so the stock flow cannot be found")
        libs = Path(args.flow_home, "platforms", PLATFORM, "lib")
        for corner, name in CORNER_LIBS.items():
            if not (libs / name).is_file():
                raise FlowError(f"the {corner} Liberty {libs / name} is missing")
        work = args.work.resolve()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        results = route(work, args.flow_home, args.minutes)
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        violations = route_violations(reports / "5_route_drc.rpt",
                                      work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log")
        slacks = timing(work, results, libs)
        watts, calibration = power(work, results, libs)
    except FlowError as error:
        print(f"run_flow: error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    if calibration:
        print(f"* activity run calibrated to {calibration}")
    print(f"controller_power_uw = {watts * 1e6:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
