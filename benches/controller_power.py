#!/usr/bin/env python3
"""The controller's share of the channel's power: its ports in the channel run, replayed on a Yosys netlist of the
kit's cells, through OpenSTA's power report with the typical Liberty."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "orgel_ctrl"
NETLIST = ROOT / "build" / "benches" / "orgel_ctrl_cells.v"
CELL_MODELS = ROOT / "build" / "benches" / "sg13g2_cells_typ.v"
SDC = ROOT / "flow" / "orgel_ctrl.sdc"
LIBERTY = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
READ_DELAY_S = 0.25e-6  # outputs are compared a quarter of a SAR cycle after each DVALID strobe, away from both edges
TOOL_MINUTES = 5

# Channel nodes of the inputs; every output is its port's name in lower case with the bit number appended
INPUT_NODES = {"CLK_SAR": "clk_d", "CLK_CHOP": "chop_d", "RST_N": "rstn_d", "COMP": "comp_d", "MANUAL": "manual_d",
               "TRIM_IN": "tin", "CODE_IN": "cin"}


class PowerError(Exception):
    pass


# NAME MAPPING

def netlist_ports(text):
    """[(direction, name, width)] of the top module of a Yosys netlist, in the order declared."""
    ports = []
    for direction, high, low, name in re.findall(
            r"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;", text, re.M):
        if direction == "inout":
            raise PowerError(f"port {name} is an inout, which the channel bench cannot drive")
        if low not in ("", "0"):
            raise PowerError(f"port {name} does not end at bit 0")
        ports.append((direction, name, int(high) + 1 if high else 1))
    if not ports:
        raise PowerError("the netlist declares no port")
    return ports


def node_name(direction, port, bit, width):
    base = INPUT_NODES.get(port) if direction == "input" else port.lower()
    if base is None:
        raise PowerError(f"input {port} has no node in the channel bench")
    return base if width == 1 else f"{base}{bit}"


def port_nodes(ports):
    """{port: (direction, [channel node of bit 0, bit 1, ...])}"""
    return {name: (direction, [node_name(direction, name, bit, width) for bit in range(width)])
            for direction, name, width in ports}


# REPLAY
# The controller is deterministic, so its inputs from reset on give every internal net's activity in the window.

def changes(signals, node, end):
    """[(time, value)] of one channel node up to the window's end."""
    if node not in signals:
        raise PowerError(f"the channel VCD has no node {node}")
    times, values = signals[node]
    return [(time, value) for time, value in zip(times, values) if time <= end]


def value_at(signals, node, time):
    times, values = signals[node]
    before = [value for stamp, value in zip(times, values) if stamp <= time]
    if not before:
        raise PowerError(f"{node} has no value at {time * 1e6:.2f} us")
    return before[-1]


def check_times(signals, nodes, start, end):
    """Times in the window, a quarter cycle after each strobe, at which the netlist's outputs must match the channel's."""
    strobe = nodes.get("DVALID", (None, []))[1]
    if len(strobe) != 1 or strobe[0] not in signals:
        raise PowerError("the channel VCD has no DVALID strobe to compare the replay against")
    times, values = signals[strobe[0]]
    rises = [time for index, time in enumerate(times) if values[index] == "1" and index and values[index - 1] == "0"]
    found = [time + READ_DELAY_S for time in rises if start <= time + READ_DELAY_S < end]
    if not found:
        raise PowerError(f"no DVALID strobe lies in the power window {start * 1e6:.1f} to {end * 1e6:.1f} us")
    return found


def replay_testbench(signals, nodes, start, end):
    """A testbench that drives the netlist's inputs as the channel did, dumps the window and compares the outputs."""
    if not end > start > 0:
        raise PowerError(f"the power window {start} to {end} s is empty or starts at zero")
    ps = lambda seconds: round(seconds * 1e12)
    inputs = {port: bits for port, (direction, bits) in nodes.items() if direction == "input"}
    outputs = {port: bits for port, (direction, bits) in nodes.items() if direction == "output"}

    lines = ["`timescale 1ps/1ps", "module replay_tb;"]
    for port, bits in inputs.items():
        lines.append(f"  reg  [{len(bits) - 1}:0] {port};")
    for port, bits in outputs.items():
        lines.append(f"  wire [{len(bits) - 1}:0] {port};")
    lines.append(f"  integer mismatches = 0;")
    lines.append(f"  {DESIGN} dut ({', '.join(f'.{port}({port})' for port in nodes)});")

    # INPUTS
    events = {}
    for port, bits in inputs.items():
        for bit, node in enumerate(bits):
            for time, value in changes(signals, node, end):
                events.setdefault(ps(time), []).append(f"{port}[{bit}] = 1'b{value};")
    lines.append("  initial begin")
    now = 0
    for stamp in sorted(events):
        if stamp > now:
            lines.append(f"    #{stamp - now};")
            now = stamp
        lines.append("    " + " ".join(events[stamp]))
    lines.append("  end")

    # WINDOW
    lines += ["  initial begin", f"    #{ps(start)};", "    $dumpfile(\"replay.vcd\");", "    $dumpvars(0, dut);",
              f"    #{ps(end) - ps(start)};",
              "    $display(\"replay: %0d mismatches\", mismatches);", "    $finish;", "  end"]

    # OUTPUT CHECKS
    lines.append("  initial begin")
    now = 0
    for time in check_times(signals, nodes, start, end):
        lines.append(f"    #{ps(time) - now};")
        now = ps(time)
        for port, bits in outputs.items():
            expected = "".join(value_at(signals, node, time) for node in reversed(bits))
            lines.append(f"    if ({port} !== {len(bits)}'b{expected}) begin mismatches = mismatches + 1; "
                         f"$display(\"replay: {port} is %b at {time * 1e6:.3f} us, the channel had {expected}\", {port}); end")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# OPENSTA

def liberty():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise PowerError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    path = Path(kit, LIBERTY)
    if not path.is_file():
        raise PowerError(f"the typical Liberty {path} is missing")
    return path


def total_power_w(text):
    """Total power in W from OpenSTA's report, after checking that every pin took its activity from the VCD."""
    annotated = re.findall(r"^vcd\s+(\d+)\s*$", text, re.M)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not annotated or not unannotated:
        raise PowerError("the power log has no activity annotation report")
    if int(annotated[-1]) == 0 or int(unannotated[-1]) != 0:
        raise PowerError(f"OpenSTA annotated {annotated[-1]} pins from the VCD and left {unannotated[-1]} without")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text, re.M)
    if len(totals) != 1:
        raise PowerError(f"the power log has {len(totals)} total lines, not one")
    try:
        power = float(totals[0][3])
    except ValueError:
        raise PowerError(f"the power total {totals[0][3]!r} is not a number") from None
    if not power > 0:
        raise PowerError(f"the power total is {power}")
    return power


def run(command, folder, log):
    path = shutil.which(command[0])
    if not path:
        raise PowerError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run([path] + command[1:], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TOOL_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise PowerError(f"{command[0]} ran over {TOOL_MINUTES} minutes") from None
    Path(folder, log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} exited {result.returncode} (log {Path(folder, log)})")
    return result.stdout


def controller_power_w(signals, start, end, folder, netlist=NETLIST, models=CELL_MODELS):
    """Power of the controller's cells over the window, from the channel's port activity."""
    for path, what in ((netlist, "cell netlist"), (models, "cell models")):
        if not Path(path).is_file():
            raise PowerError(f"the controller's {what} {path} is missing (make benches builds it)")
    nodes = port_nodes(netlist_ports(Path(netlist).read_text()))
    folder = Path(folder)
    testbench = folder / "replay_tb.v"
    testbench.write_text(replay_testbench(signals, nodes, start, end))

    run(["iverilog", "-o", "replay.vvp", "-s", "replay_tb", str(models), str(netlist), str(testbench)], folder,
        "replay_build.log")
    log = run(["vvp", "-n", "replay.vvp"], folder, "replay.log")
    result = re.findall(r"^replay: (\d+) mismatches$", log, re.M)
    if not result:
        raise PowerError(f"the replay did not finish (log {folder / 'replay.log'})")
    if int(result[-1]):
        first = next(line for line in log.splitlines() if line.startswith("replay: ") and " is " in line)
        raise PowerError(f"the replayed netlist departs from the channel's controller in {result[-1]} comparisons, "
                         f"first {first[8:]}")

    script = folder / "controller_power.tcl"
    script.write_text(f"""read_liberty {liberty()}
read_verilog {netlist}
link_design {DESIGN}
read_sdc {SDC}
read_vcd -scope replay_tb/dut {folder / 'replay.vcd'}
report_activity_annotation
report_power
""")
    return total_power_w(run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder, "controller_power.log"))


# CHANNEL RUN LOG

def run_figure(text, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise PowerError(f"the channel's run log has {len(values)} values of {name}, not one")
    try:
        return float(values[0])
    except ValueError:
        raise PowerError(f"{name} = {values[0]} is not a number") from None


def channel_power(signals, run_log, folder, netlist=NETLIST, models=CELL_MODELS):
    """{analog_power_uw, controller_power_uw, power_uw} over the analog share's own window."""
    run_log = Path(run_log)
    if not run_log.is_file():
        raise PowerError(f"{run_log} is missing, so the analog share is unknown")
    text = run_log.read_text(errors="replace")
    analog = run_figure(text, "analog_power_uw")
    start, end = run_figure(text, "power_from_s"), run_figure(text, "power_to_s")
    if not analog > 0:
        raise PowerError(f"the analog share is {analog} uW")
    controller = controller_power_w(signals, start, end, folder, netlist, models) * 1e6
    return {"analog_power_uw": analog, "controller_power_uw": controller, "power_uw": analog + controller}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd", type=Path)
    parser.add_argument("run_log", type=Path, help="the channel's run log, with analog_power_uw and its window")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--models", type=Path, default=CELL_MODELS)
    args = parser.parse_args(argv)
    from channel_measure import MeasureError, read_vcd
    try:
        if not args.vcd.is_file():
            raise PowerError(f"{args.vcd} is missing")
        signals = read_vcd(args.vcd.read_text())
        result = channel_power(signals, args.run_log, args.vcd.resolve().parent, args.netlist, args.models)
    except (PowerError, MeasureError) as error:
        print(f"controller_power: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
