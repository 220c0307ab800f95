#!/usr/bin/env python3
"""The controller's self-checking testbench around the channel model, and its reset test, in Icarus."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "orgel_ctrl.sv"
MODEL = ROOT / "model" / "orgel_channel.sv"
TESTBENCH = ROOT / "benches" / "logic_tb.sv"
RESET_TESTBENCH = ROOT / "benches" / "logic_reset_tb.sv"
PARAMETERS = ROOT / "tests" / "cases" / "logic_typical_parameters.txt"
TIMEOUT_S = 600

CHECKS = re.compile(r"^checks: (\d+) passed, (\d+) failed$", re.MULTILINE)
UNKNOWNS = re.compile(r"^reset unknowns: (\d+)$", re.MULTILINE)
MISSES = re.compile(r"^listed misses: (\d+)$", re.MULTILINE)
RECOVERY = re.compile(r"^overload recovery: (\d+) conversions$", re.MULTILINE)


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, folder, timeout, log):
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran over {timeout:g} s") from None
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{Path(command[0]).name} exited {result.returncode} (log {folder / log}):\n{tail}")
    return result.stdout


def model_copy(parameters, folder):
    """The model reads only "name value" lines, so comment lines are left out of its copy."""
    if not parameters.is_file():
        raise BenchError(f"the parameter file {parameters} is missing")
    lines = [line for line in parameters.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise BenchError(f"the parameter file {parameters} holds no parameter")
    for line in lines:
        if not re.fullmatch(r"\S+\s+[-+0-9.eE]+", line.strip()):
            raise BenchError(f"the parameter file {parameters} has a line that is not a name and a number: {line!r}")
    copy = folder / "model_parameters.txt"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def simulate(testbench, top, controller, parameters, folder, timeout):
    image = folder / f"{top}.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), str(controller), str(MODEL),
         str(testbench)], folder, timeout, f"{top}.build.log")
    return run([tool("vvp"), "-n", str(image), f"+parameters={parameters}"], folder, timeout, f"{top}.log")


def one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{what}: expected one summary line, found {len(found)}")
    return found[0]


def summarize(bench_log, reset_log):
    """Figures from the two logs; a log without its summary lines is an error."""
    if "FATAL" in bench_log + reset_log:
        raise BenchError("a testbench stopped on a fatal error")
    bench_passed, bench_failed = map(int, one(CHECKS, bench_log, "logic_tb"))
    reset_passed, reset_failed = map(int, one(CHECKS, reset_log, "logic_reset_tb"))
    listed_fails = sum(1 for line in (bench_log + reset_log).splitlines() if line.startswith("FAIL "))
    if listed_fails != bench_failed + reset_failed:
        raise BenchError(f"{listed_fails} FAIL lines for {bench_failed + reset_failed} failed checks")
    if bench_passed + bench_failed == 0 or reset_passed + reset_failed == 0:
        raise BenchError("a testbench made no check")
    return {
        "checks": bench_passed + bench_failed + reset_passed + reset_failed,
        "failures": bench_failed + reset_failed,
        "listed_misses": int(one(MISSES, bench_log, "logic_tb")),
        "overload_recovery_frames": int(one(RECOVERY, bench_log, "logic_tb")),
        "reset_unknowns": int(one(UNKNOWNS, reset_log, "logic_reset_tb")),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="model parameter file")
    parser.add_argument("--controller", type=Path, default=CONTROLLER, help="controller source")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")),
                        help="working folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="limit of each tool run, in seconds")
    args = parser.parse_args(argv)
    try:
        folder = args.folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.glob("*.vvp"):
            stale.unlink()
        parameters = model_copy(args.parameters, folder)
        bench_log = simulate(TESTBENCH, "logic_tb", args.controller, parameters, folder, args.timeout)
        reset_log = simulate(RESET_TESTBENCH, "logic_reset_tb", args.controller, parameters, folder, args.timeout)
        figures = summarize(bench_log, reset_log)
    except (BenchError, OSError) as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1

    for line in (bench_log + reset_log).splitlines():
        if line.startswith(("FAIL ", "MISS ")):
            print(f"* {line}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
