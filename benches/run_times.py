#!/usr/bin/env python3
"""Processor and wall time of every bench run that signoff left in its build folder."""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_seconds = ([\d.]+)\s*$", re.M)


def run_times(root):
    """{bench: [(cpu seconds or None, wall seconds) of each run]}.

    Each deck prints its ngspice process's own processor time last, in run.log, and a command bench prints its
    children's in command.log. Wall time spans the first and the last file written in the run's folder."""
    spec = Path(root, "spec")
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} does not exist: signoff ran no bench")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            stamps = [path.stat().st_mtime for path in run.rglob("*") if path.is_file()]
            if not stamps:
                continue
            logs = [run / name for name in ("run.log", "command.log") if (run / name).is_file()]
            cpu = CPU.findall("".join(log.read_text(errors="replace") for log in logs))
            found.setdefault(bench.name, []).append((float(cpu[-1]) if cpu else None, max(stamps) - min(stamps)))
    return found


def main(argv):
    if len(argv) < 2:
        print("usage: run_times.py BUILD_FOLDER ...", file=sys.stderr)
        return 2
    found = {}
    try:
        for folder in argv[1:]:
            prefix = f"{Path(folder).name}:" if len(argv) > 2 else ""
            found.update({prefix + bench: runs for bench, runs in run_times(folder).items()})
    except FileNotFoundError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<24} {'runs':>5} {'cpu s':>9} {'longest cpu s':>14} {'longest wall s':>15}")
    total = 0.0
    missing = []
    for bench, runs in found.items():
        cpu = [seconds for seconds, _ in runs if seconds is not None]
        if len(cpu) < len(runs):
            missing.append(f"{bench} ({len(runs) - len(cpu)} of {len(runs)} runs)")
        total += sum(cpu)
        longest = f"{max(cpu):.0f}" if cpu else "-"
        print(f"{bench:<24} {len(runs):>5} {sum(cpu):>9.0f} {longest:>14} {max(wall for _, wall in runs):>15.0f}")
    print(f"{'all benches':<24} {sum(len(runs) for runs in found.values()):>5} {total:>9.0f}"
          f"   ({total / 60:.1f} CPU-minutes)")
    if missing:
        # an aborted run never reaches its last line, so its share is unknown rather than zero
        print("run_times: no processor time printed by " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
