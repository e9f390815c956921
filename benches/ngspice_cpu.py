"""Prints the CPU seconds that the calling ngspice has used so far, as the figure cpu_s.

A plain deck calls it from its control section through `shell`, which starts it under a shell, so
the ngspice process is found by walking up the parents. ngspice's own rusage gives wall time only.
"""

import os
import sys


def stat_fields(pid):
    with open(f"/proc/{pid}/stat") as stat:
        text = stat.read()
    # the command name may hold spaces, so split after its closing bracket
    return text[text.rindex(")") + 2:].split()


def ngspice_ancestor(pid):
    while pid > 1:
        pid = int(stat_fields(pid)[1])
        with open(f"/proc/{pid}/comm") as comm:
            if comm.read().strip().startswith("ngspice"):
                return pid
    raise RuntimeError("no ngspice process above this one")


def cpu_seconds(pid):
    fields = stat_fields(pid)
    # utime and stime are fields 14 and 15 of the stat line, counted from the pid
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def main():
    try:
        seconds = cpu_seconds(ngspice_ancestor(os.getpid()))
    except (OSError, RuntimeError, ValueError, IndexError) as error:
        sys.exit(f"ngspice_cpu.py: {error}")
    print(f"\ncpu_s = {seconds:.2f}")


if __name__ == "__main__":
    main()
