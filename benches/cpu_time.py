#!/usr/bin/env python3
"""Print the processor time spent so far by the ngspice process that called this script."""

import os
import sys


def stat(pid):
    """(command name, parent pid, user plus system ticks) of one process."""
    with open(f"/proc/{pid}/stat") as file:
        text = file.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def main():
    # ngspice's shell command runs us under sh, so walk up to the simulator itself
    pid = os.getppid()
    while pid > 1:
        name, parent, ticks = stat(pid)
        if name == "ngspice":
            print(f"cpu_seconds = {ticks / os.sysconf('SC_CLK_TCK'):.1f}")
            return 0
        pid = parent
    print("cpu_time: no ngspice process above this one", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
