"""Sums the CPU time of every bench run that signoff made, from the cpu_s figure each run prints.

Plain decks print the CPU of their ngspice (benches/ngspice_cpu.py) and their post script adds its
own as cpu_post_s. Command benches print the CPU of their Python and of every ngspice under it.
A run whose logs hold no readable cpu_s fails the summary, after the table of the runs that have one.
"""

import pathlib
import re
import sys

LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"^\s*(cpu_s|cpu_post_s)\s*=\s*(\S+)\s*$")


def run_seconds(folder):
    """CPU seconds of one run folder: its ngspice or command, plus its post script."""
    found = {}
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: unreadable {match[1]}: {match[2]!r}") from None
            if not value >= 0:
                raise ValueError(f"{path}: {match[1]} is {match[2]}")
            found[match[1]] = value
    if "cpu_s" not in found:
        raise ValueError(f"{folder}: no cpu_s figure in {', '.join(LOGS)}")
    return sum(found.values())


def bench_runs(root):
    """Every run folder under root, keyed by configuration, bench and path below the spec folder."""
    runs = {}
    for spec in sorted(root.rglob("spec")):
        if not spec.is_dir():
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                if any((run / name).is_file() for name in LOGS):
                    where = spec.parent.relative_to(root)
                    key = bench.name if where == pathlib.Path(".") else f"{where}/{bench.name}"
                    runs.setdefault(key, []).append(run)
    return runs


def summary(roots):
    """Rows of (configuration, bench, runs, CPU seconds), their sum, and the runs whose CPU is unreadable."""
    rows, unread = [], []
    for root in roots:
        if not root.is_dir():
            raise ValueError(f"{root}: no signoff output")
        runs = bench_runs(root)
        if not runs:
            raise ValueError(f"{root}: no bench runs")
        for bench, folders in runs.items():
            seconds = 0.0
            for run in folders:
                try:
                    seconds += run_seconds(run)
                except ValueError as error:
                    unread.append(str(error))
            rows.append((root.name, bench, len(folders), seconds))
    return rows, sum(row[3] for row in rows), unread


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: cpu_summary.py SIGNOFF_OUTPUT [SIGNOFF_OUTPUT ...]")
    try:
        rows, total, unread = summary([pathlib.Path(arg) for arg in argv[1:]])
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_summary.py: {error}")
    print(f"{'configuration':<14} {'bench':<40} {'runs':>5} {'CPU-minutes':>12}")
    for configuration, bench, count, seconds in rows:
        print(f"{configuration:<14} {bench:<40} {count:>5} {seconds / 60:>12.2f}")
    if unread:
        print(f"bench CPU of the readable runs: {total / 60:.1f} CPU-minutes")
        sys.exit("cpu_summary.py: " + "; ".join(unread))
    print(f"bench CPU in all: {total / 60:.1f} CPU-minutes")


if __name__ == "__main__":
    main(sys.argv)
