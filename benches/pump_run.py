"""Runs one whole-pump deck of benches/ under signoff's corner and prints its figures.

The whole-pump transient stops now and then with "timestep too small" a nanosecond or two after
a clock edge (see the note on the isolbox stall). Each attempt after such a stop runs the same
deck again with a smaller largest step, at most three attempts; a run whose attempts all stop,
or that stops for any other reason, fails.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
from moundpump import measure  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LARGEST_STEPS = ("1n", "0.7n", "0.45n")
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted")
BROKEN = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|interrupted due to error|no such command", re.M)


def resolve(text):
    """Inline the project files that a deck includes, since the run folder is elsewhere."""
    def inline(match):
        return resolve((ROOT / match[1]).read_text())
    return re.sub(r'^\.include "\$ROOT/([^"]+)"\s*$', inline, text, flags=re.M)


def build(bench, largest_step):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = deck.split("\n", 1)
    body = resolve(body)
    body = re.sub(r"^(tran\s+\S+\s+\S+)(\s+uic)?\s*$",
                  lambda match: f"{match[1]} 0 {largest_step}{match[2] or ''}", body, count=1, flags=re.M)
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)
    if "SIGNOFF_STATE" in os.environ:
        body = re.sub(r"\bstate=\S+", f"state={os.environ['SIGNOFF_STATE']}", body, count=1)
    return "\n".join([title,
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['PDK_ROOT']}/{STDCELLS}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      body, ".end", ""])


def main(argv):
    if len(argv) != 2 or argv[1] not in figures.BENCHES:
        sys.exit(f"usage: pump_run.py {{{'|'.join(figures.BENCHES)}}}")
    bench = argv[1]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    for attempt, largest_step in enumerate(LARGEST_STEPS, start=1):
        deck = folder / f"{bench}_attempt{attempt}.sp"
        deck.write_text(build(bench, largest_step))
        log = folder / f"{bench}_attempt{attempt}.log"
        with open(log, "w") as output:
            subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                           stderr=subprocess.STDOUT, check=False)
        text = log.read_text()
        if BROKEN.search(text) and not STOPPED.search(text):
            sys.exit(f"{bench}: ngspice failed, see {log}")
        if not STOPPED.search(text):
            break
        print(f"{bench}: attempt {attempt} with largest step {largest_step} stopped early", file=sys.stderr)
    else:
        sys.exit(f"{bench}: every attempt stopped with timestep too small, see {folder}")

    waves = measure.read_waves(folder / f"{bench}.txt")
    print(f"attempts = {attempt}")
    for name, value in figures.BENCHES[bench](waves).items():
        if value != value or value in (float("inf"), float("-inf")):
            sys.exit(f"{bench}: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
