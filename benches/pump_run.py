"""Runs one whole-pump deck of benches/ under signoff's corner and prints its figures.

Each deck is run once, and so is the deck that goes on from its end where the bench has one. A
transient that stops, or any other ngspice error, fails the bench.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
from moundpump import measure  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted|doAnalyses: .*failed", re.I)
BROKEN = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|interrupted due to error|no such command", re.M)
# The disable deck writes every node once the rail is left to discharge, and a second deck goes on
# from there at a larger step ceiling, since ngspice keeps one ceiling for a whole transient.
CONTINUED = {"disable": "disable_discharge"}


def resolve(text):
    """Inline the project files that a deck includes, since the run folder is elsewhere."""
    def inline(match):
        return resolve((ROOT / match[1]).read_text())
    text = re.sub(r'^\.include "\$ROOT/([^"]+)"\s*$', inline, text, flags=re.M)
    return text.replace("$ROOT", str(ROOT))


def build(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = deck.split("\n", 1)
    body = re.sub(r"^\.end\s*$", "", resolve(body), flags=re.M)
    if "SIGNOFF_STATE" in os.environ:
        body = re.sub(r"\bstate=\S+", f"state={os.environ['SIGNOFF_STATE']}", body, count=1)
    return "\n".join([title,
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['PDK_ROOT']}/{STDCELLS}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      body, ".end", ""])


def simulate(folder, deck_name):
    """Runs one deck in the run folder and returns the CPU seconds of its ngspice."""
    deck = folder / f"{deck_name}_run.sp"
    deck.write_text(build(deck_name))
    log = folder / f"{deck_name}_run.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    if STOPPED.search(text):
        sys.exit(f"{deck_name}: the transient stopped early, see {log}")
    if BROKEN.search(text) or process.returncode != 0:
        sys.exit(f"{deck_name}: ngspice failed, see {log}")
    return usage.ru_utime + usage.ru_stime


def joined(first, second):
    """The waves of a deck followed by those of the deck that went on from its last time point."""
    if set(first) != set(second):
        raise ValueError("the two decks wrote different vectors")
    start = first["time"][-1]
    waves = {name: np.concatenate([first[name], second[name][1:]]) for name in first}
    waves["time"] = np.concatenate([first["time"], start + second["time"][1:]])
    return waves


def main(argv):
    if len(argv) != 2 or argv[1] not in figures.BENCHES:
        sys.exit(f"usage: pump_run.py {{{'|'.join(figures.BENCHES)}}}")
    bench = argv[1]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    cpu = simulate(folder, bench)
    try:
        waves = measure.read_waves(folder / f"{bench}.txt")
        if bench in CONTINUED:
            cpu += simulate(folder, CONTINUED[bench])
            waves = joined(waves, measure.read_waves(folder / f"{CONTINUED[bench]}.txt"))
        results = figures.BENCHES[bench](waves)
    except ValueError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in results.items():
        if value != value or value in (float("inf"), float("-inf")):
            sys.exit(f"{bench}: {name} is not finite")
        print(f"{name} = {value:.6g}")

    # ngspice's rusage gives wall time, so the CPU comes from the processes themselves
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {cpu + own.ru_utime + own.ru_stime:.2f}")


if __name__ == "__main__":
    main(sys.argv)
