#!/usr/bin/env python3
"""Wall time of every bench run that signoff left in its build folder."""

import sys
from pathlib import Path


def run_times(root):
    """{bench: [seconds of each run]} from the first and last file written in each run folder."""
    spec = Path(root, "spec")
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} does not exist: signoff ran no bench")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            stamps = [path.stat().st_mtime for path in run.rglob("*") if path.is_file()]
            if stamps:
                found.setdefault(bench.name, []).append(max(stamps) - min(stamps))
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: run_times.py BUILD_FOLDER", file=sys.stderr)
        return 2
    try:
        found = run_times(argv[1])
    except FileNotFoundError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'runs':>5} {'longest s':>10} {'total s':>9}")
    for bench, seconds in found.items():
        print(f"{bench:<12} {len(seconds):>5} {max(seconds):>10.0f} {sum(seconds):>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
