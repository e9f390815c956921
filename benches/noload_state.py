"""Writes benches/noload_state.sp, the charge state of a pump settled in regulation without load.

Run once outside CI, at tt and code 8, with the folder of a noload run of `signoff sim` at tt, whose
header and cell netlist it reuses, for example

    python3 benches/noload_state.py build/runs/NAME/spec/noload/tt --start STATE --skips 8 --rounds 1 --length 10e-6

The settling runs with the control logic in Icarus, since only the analog charge matters, and in
rounds, each started from the state that the previous one wrote in the node set of
benches/regulating.sp. A burst round (--skips) runs one burst and carries the idle span over; a
round of whole cycles (--rounds) runs them all. A state is taken LEAD before a burst, where the rail
droops with ABOVE high and both clock phases rest low as reset leaves them. The noload bench then
leaves reset with ABOVE high, which sets the boost latch before the first burst, so every burst it
reads is one of the base slice alone.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from figures import BURST_AFTER, BURST_BEFORE, C_LOAD  # noqa: E402
from moundpump import measure  # noqa: E402
from pump_run import STDCELLS, resolve  # noqa: E402

VDD = 1.2
LEAD = 0.7e-6
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|doAnalyses: .*failed", re.I)
BROKEN = re.compile(r"^\s*(error|fatal)\b|interrupted due to error|no such command", re.I | re.M)
SIGNALS = ["v(vhv)", "i(vsupply)", "v(xpump.above)", "v(xpump.mid)", "v(xpump.base_ph1)"]


def state_nodes():
    """Nodes set in benches/regulating.sp, in its order, one list a line of it."""
    lines = []
    for line in (ROOT / "benches" / "regulating.sp").read_text().splitlines():
        if line.startswith(".ic "):
            lines.append(re.findall(r"v\(([^)]+)\)=", line))
    if not lines:
        raise ValueError("benches/regulating.sp sets no node")
    return lines


def write_deck(folder, source, state, length):
    nodes = [node for line in state_nodes() for node in line]
    saved = " ".join(SIGNALS + [f"v({node})" for node in nodes if f"v({node})" not in SIGNALS])
    lines = [
        "moundpump settling without load, logic in Icarus",
        f".include {source / 'header.spice'}",
        f".include {os.environ['PDK_ROOT']}/{STDCELLS}",
        f".include {source / 'cells.spice'}",
        ".param code=8 iload=0 offset=0.01",
        resolve('.include "$ROOT/cells/control_cosim.sp"\n'
                '.include "$ROOT/cells/moundpump.sp"\n'
                '.include "$ROOT/benches/fixture.sp"'),
        state,
        "venable en_source 0 {vdd}",
        "renable en_source en 50",
        "vload load_enable 0 0",
        ".options method=gear reltol=1e-3 chgtol=1e-16",
        f".save {saved}",
        ".control",
        "set num_threads=1",
        f"tran 2n {length:.4g} 0 1n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata signals.txt {' '.join(SIGNALS)}",
        "linearize",
        f"wrdata state.txt {' '.join(f'v({node})' for node in nodes)}",
        "rusage time",
        ".endc",
        ".end",
    ]
    deck = folder / "settle.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run(deck, folder, source):
    init = next((parent / "spice" for parent in source.parents if (parent / "spice" / ".spiceinit").is_file()),
                None)
    if init is None:
        raise ValueError(f"{source}: no spice/.spiceinit above this run folder")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    log = folder / "settle.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=environment, check=False)
    text = log.read_text()
    if STOPPED.search(text) or BROKEN.search(text) or result.returncode != 0:
        raise RuntimeError(f"the settling run failed, see {log}")
    cpu = re.search(r"Total analysis time \(seconds\) = ([\d.]+)", text)
    return float(cpu[1]) if cpu else float("nan")


def cycles(waves):
    """Each burst with the idle span after it, and the whole regulation cycle that the burst starts.

    As in the noload bench, a cycle runs from one falling edge of ABOVE to the next.
    """
    t = measure.column(waves, "time")
    above = measure.column(waves, "v(xpump.above)")
    supply = -measure.column(waves, "i(vsupply)")
    vhv = measure.column(waves, "v(vhv)")
    rises = measure.rising_edges(t, above, VDD)
    falls = measure.rising_edges(t, VDD - above, VDD)
    rows = []
    for fall, after in zip(falls, list(falls[1:]) + [None]):
        rise = rises[rises > fall]
        if not len(rise) or (after is not None and rise[0] > after):
            continue
        row = {"fall": fall, "rise": rise[0]}
        idle_end = after - BURST_BEFORE if after is not None else t[-1]
        if idle_end - rise[0] - BURST_AFTER > 1e-6:
            row["ratio"], row["quiescent"], row["rail"] = measure.burst_charge(
                t, supply, vhv, C_LOAD, (fall - BURST_BEFORE, rise[0] + BURST_AFTER),
                (rise[0] + BURST_AFTER, idle_end))
        if after is not None:
            row["cycle"] = after - fall
            row["mean"] = measure.window_mean(t, supply, fall, after)
            row["shift"] = float(np.interp(after, t, vhv) - np.interp(fall, t, vhv))
        rows.append(row)
    return rows, falls


def capture(folder, falls):
    """The set nodes at LEAD before the last burst that starts with BASE and BOOST low.

    Reset clears both, so a state with either high would flip its slices' plates at the start.
    """
    waves = measure.read_waves(folder / "state.txt")
    t = measure.column(waves, "time")
    for fall in falls[::-1]:
        moment = fall - LEAD
        if moment < t[0] + 2e-6:
            break
        levels = {name: np.interp(moment, t, measure.column(waves, f"v(xpump.{name})"))
                  for name in ("base_ph1", "boost_ph1", "above")}
        if levels["base_ph1"] < VDD / 2 and levels["boost_ph1"] < VDD / 2 and levels["above"] > VDD / 2:
            return moment, {name[2:-1]: float(np.interp(moment, t, values))
                            for name, values in waves.items() if name != "time"}
    raise ValueError("no burst in the round starts with BASE and BOOST low and LEAD of droop before it")


def skip_idle(folder):
    """One burst, then every set node carried across the rest of the idle span at its own rate.

    The round starts LEAD before the burst. After it, each node drifts almost linearly while the
    rail droops, so the state at LEAD before the next burst is the state at the round's end plus
    each node's rate times the time the rail needs to droop to the level it had at the start.
    Only the analog nodes that hold charge over microseconds move at all in that span.
    """
    signals = measure.read_waves(folder / "signals.txt")
    t = measure.column(signals, "time")
    above = measure.column(signals, "v(xpump.above)")
    supply = -measure.column(signals, "i(vsupply)")
    vhv = measure.column(signals, "v(vhv)")
    falls = measure.rising_edges(t, VDD - above, VDD)
    rises = measure.rising_edges(t, above, VDD)
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0] < t[-1] - 1e-6:
        raise ValueError(f"the round holds {len(falls)} falls and {len(rises)} rises of ABOVE, not one burst")
    fall, rise = falls[0], rises[0]

    waves = measure.read_waves(folder / "state.txt")
    ts = measure.column(waves, "time")
    span = (ts >= rise + BURST_AFTER) & (ts <= ts[-1])
    rates = {name[2:-1]: float(np.polyfit(ts[span] - ts[-1], values[span], 1)[0])
             for name, values in waves.items() if name != "time"}
    end = {name[2:-1]: float(values[-1]) for name, values in waves.items() if name != "time"}

    droop = -rates["vhv"]
    level = float(np.interp(fall, t, vhv)) + droop * LEAD
    skipped = (end["vhv"] - level) / droop
    if not (droop > 0 and skipped > 0):
        raise ValueError("the rail does not droop to its start level after the burst")
    state = {node: value + rates[node] * skipped for node, value in end.items()}

    ratio, quiescent, _ = measure.burst_charge(t, supply, vhv, C_LOAD, (fall - BURST_BEFORE, rise + BURST_AFTER),
                                               (rise + BURST_AFTER, t[-1]))
    cycle = (t[-1] - rise) + skipped + rise
    charge = measure.window_mean(t, supply, 0, t[-1]) * t[-1] + quiescent * skipped
    return state, {"fall": fall, "cycle": cycle, "mean": charge / cycle, "ratio": ratio,
                   "mid": end["xpump.mid"], "skipped": skipped}


def state_text(values, origin):
    lines = [f"* generated by benches/noload_state.py from {origin}, do not edit",
             "* a pump settled in regulation without load at tt, 1.2 V, 27 C and code 8, taken while the",
             "* rail droops with ABOVE high, 0.7 us before the base slice's next burst",
             "* the reset delay starts empty, so the control logic is reset before it runs"]
    for line in state_nodes():
        words = []
        for node in line:
            value = 0.0 if node == "xpump.xpower.delayed" else values[node]
            words.append(f"v({node})={value:.6g}")
        lines.append(".ic " + " ".join(words))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source", type=pathlib.Path, help="folder of a noload run of signoff sim at tt")
    parser.add_argument("--rounds", type=int, default=6)
    parser.add_argument("--length", type=float, default=14e-6, help="simulated seconds a round")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "noload_state")
    parser.add_argument("--start", type=pathlib.Path, default=ROOT / "benches" / "regulating.sp",
                        help="state of the first round")
    parser.add_argument("--skips", type=int, default=0,
                        help="rounds of one burst each, with the idle span carried over, before the whole cycles")
    parser.add_argument("--skip-length", type=float, default=2.3e-6, help="simulated seconds a burst round")
    arguments = parser.parse_args()
    source = arguments.source.resolve()
    for name in ("header.spice", "cells.spice"):
        if not (source / name).is_file():
            sys.exit(f"{source}: no {name}")

    state = arguments.start.read_text()
    print("burst  ABOVE falls (us)  cycle (us)  mean (uA)  burst ratio  MID after (V)  cpu (s)")
    for number in range(arguments.skips):
        folder = arguments.work / f"burst{number}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "start.sp").write_text(state)
        cpu = run(write_deck(folder, source, state, arguments.skip_length), folder, source)
        values, row = skip_idle(folder)
        print(f"{number:5d}  {1e6 * row['fall']:16.3f}  {1e6 * row['cycle']:10.3f}  {1e6 * row['mean']:9.3f}"
              f"  {row['ratio']:11.3f}  {row['mid']:13.4f}  {cpu:7.0f}", flush=True)
        state = state_text(values, f"burst round {number} of a settling run, {1e6 * row['skipped']:.3f} us"
                                   " of idle carried over")
        (folder / "end.sp").write_text(state)

    print("round  ABOVE falls (us)  burst ratio  estimate (uA)  cycle (us)  direct mean (uA)  rail shift (mV)  cpu (s)")
    for number in range(arguments.rounds):
        folder = arguments.work / f"round{number}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "start.sp").write_text(state)
        cpu = run(write_deck(folder, source, state, arguments.length), folder, source)
        rows, falls = cycles(measure.read_waves(folder / "signals.txt"))
        for row in rows:
            ratio = row.get("ratio", float("nan"))
            estimate = (row["quiescent"] + ratio * row["rail"]) if "ratio" in row else float("nan")
            print(f"{number:5d}  {1e6 * row['fall']:16.3f}  {ratio:11.3f}  {1e6 * estimate:13.3f}"
                  f"  {1e6 * row.get('cycle', float('nan')):10.3f}  {1e6 * row.get('mean', float('nan')):16.3f}"
                  f"  {1e3 * row.get('shift', float('nan')):15.2f}  {cpu:7.0f}", flush=True)
        moment, values = capture(folder, falls)
        print(f"round {number}: state taken at {1e6 * moment:.3f} us, MID {values['xpump.mid']:.4f} V,"
              f" VHV {values['vhv']:.4f} V", flush=True)
        state = state_text(values, f"round {number} of a settling run, at {1e6 * moment:.3f} us")
        (folder / "end.sp").write_text(state)
        (ROOT / "benches" / "noload_state.sp").write_text(state)


if __name__ == "__main__":
    main()
