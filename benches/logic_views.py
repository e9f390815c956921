"""Runs the start-up window of benches/logic_views.sp with the control logic in Icarus and at
transistor level, and prints how far BASE, BOOST and the mean of VHV move between the two."""

import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pump_run  # noqa: E402
from moundpump import measure  # noqa: E402

BENCH = "logic_views"
COSIM_VIEW = "cells/control_cosim.sp"
TRANSISTOR_VIEW = "build/control/control.sp"
T_ENABLE = 0.2e-6


def decks():
    """The bench's deck with the cosimulated logic, and the same deck with the synthesised netlist."""
    deck = pump_run.build(BENCH)
    cosim = pump_run.resolve((ROOT / COSIM_VIEW).read_text())
    transistors = pump_run.resolve((ROOT / TRANSISTOR_VIEW).read_text())
    if deck.count(cosim) != 1:
        sys.exit(f"{BENCH}: the deck does not include {COSIM_VIEW} exactly once")
    return {"cosim": deck, "transistors": deck.replace(cosim, transistors)}


def start(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{BENCH}.sp").write_text(deck)
    with open(folder / f"{BENCH}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{BENCH}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(view, process, folder):
    """Waveforms of one run and its CPU seconds, or the bench fails if the run stopped."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / f"{BENCH}.log").read_text()
    if pump_run.STOPPED.search(text):
        sys.exit(f"{BENCH}: the {view} run stopped early, see {folder}")
    if pump_run.BROKEN.search(text) or process.returncode != 0:
        sys.exit(f"{BENCH}: the {view} run failed, see {folder}")
    return measure.read_waves(folder / f"{BENCH}.txt"), usage.ru_utime + usage.ru_stime


def main():
    base = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folders = {view: base / view for view in ("cosim", "transistors")}

    # both views at once, one thread each
    processes = {view: start(deck, folders[view]) for view, deck in decks().items()}
    results = {view: finish(view, processes[view], folders[view]) for view in processes}
    cosim, transistors = (results[view][0] for view in ("cosim", "transistors"))

    figures = {}
    for net in ("base", "boost"):
        node = f"v(xpump.{net})"
        try:
            shift = measure.largest_shift(
                *(measure.logic_edges(waves["time"], waves[node], 0.5 * np.max(waves["v(xpump.vddsw)"]))
                  for waves in (cosim, transistors)))
        except ValueError as error:
            sys.exit(f"{BENCH}: {net.upper()}: {error}")
        figures[f"{net}_edge_shift_ns"] = 1e9 * shift

    means = [measure.window_mean(waves["time"], waves["v(vhv)"], T_ENABLE, waves["time"][-1])
             for waves in (cosim, transistors)]
    figures["vhv_mean_shift_mv"] = 1e3 * abs(means[0] - means[1])
    figures["cpu_cosim_s"] = results["cosim"][1]
    figures["cpu_transistors_s"] = results["transistors"][1]
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = results["cosim"][1] + results["transistors"][1] + own.ru_utime + own.ru_stime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
