"""Production trim of one sample: reads at codes 0 and 15 (27 C, 1.2 V), code choice, verify at the corner.

Every read is taken over whole regulation cycles, and a read whose transient stops fails the bench.
"""

import hashlib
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
from moundpump import measure, trim  # noqa: E402

READ_VDD = 1.2
READ_TEMP = 27.0
READ_CODES = (0, 15)
NOMINAL_CODE = 8
LOAD = 50e-6

# A read starts OFFSET over the nominal set point with the load off, and the load comes on at LOAD_ON,
# after the third rising clock edge from the reset's release, so ABOVE is high when the logic first
# runs and the boost latch is set before the rail falls. The first stroke then opens an ordinary
# regulation cycle. A drawn sample whose set point lies over that start (the divider's spread is about
# 16 mV a sigma) sees ABOVE fall before the load comes on and runs a start-up burst first, and its count
# starts at the fall that follows the burst.
# Whole cycles run from a falling edge of ABOVE to the next, where the rail is at the same level, and
# count from the first fall after the load comes on. A read ends at the first falling edge at which they span SPAN, and pauses
# every PAUSE_STEP from FIRST_PAUSE to look.
OFFSET = 0.02
LOAD_ON = 0.32e-6
SPAN = 0.6e-6
FIRST_PAUSE = 0.8e-6
PAUSE_STEP = 0.05e-6
# At code 15 the base slice alone can balance 50 uA a few mV under the set point, and BOOST then
# joins only after 16 clock periods, so a cycle there lasts up to 2.1 us (slow corner). A read that
# holds too few cycles by LIMIT fails.
LIMIT = 5.5e-6
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|doAnalyses: .*failed", re.I)
BROKEN = re.compile(r"^(ngspice \d+ -> )?\s*(error|fatal)\b|interrupted due to error|no such command|"
                    r"mismatched XSPICE/co-simulator|can not be reused", re.I)
DEVICE = re.compile(r"^\s*\d+\s*:\s*((n\.|\.model\s)\S+.*)$")
BRIDGE = re.compile(r"\b(adc_bridge|dac_bridge)\b")


def project_text(relative):
    text = (ROOT / relative).read_text()
    return text.replace("$ROOT", str(ROOT))


def write_deck(folder):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    pdk_root = os.environ["PDK_ROOT"]
    lines = [
        "moundpump production trim of one sample",
        f".include {header}",
        f".include {pdk_root}/{STDCELLS}",
        f".include {netlist}",
        f".param code={NOMINAL_CODE} iload={LOAD} offset={OFFSET}",
        project_text("cells/control_cosim.sp"),
        project_text("cells/moundpump.sp"),
        project_text("benches/fixture.sp"),
        project_text("benches/reading.sp"),
        project_text("benches/probes.sp"),
        "venable en_source 0 {vdd}",
        "renable en_source en 50",
        f"vload load_enable 0 pwl(0 0 {LOAD_ON} 0 {LOAD_ON + 0.2e-9} 1)",
        ".options method=gear reltol=1e-3",
        ".end",
    ]
    deck = folder / "trim.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def refuse_errors(name, output):
    for line in output:
        if STOPPED.search(line) or BROKEN.search(line):
            raise RuntimeError(f"{name}: {line.strip()}")


class Session:
    """One interactive ngspice process fed through a pipe."""

    def __init__(self, deck, folder, name):
        self.log = open(folder / f"{name}_ngspice.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        refuse_errors(name, self.send(["set num_threads=1"]))

    def send(self, commands):
        self.process.stdin.write("\n".join(commands) + "\necho @@end\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError("ngspice ended before the commands finished")
            self.log.write(line)
            if line.strip() == "@@end":
                return output
            output.append(line)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def drawn_devices(listing):
    """Digest of every compact-model instance and model line after parameter substitution, which
    hold the drawn mismatch. The logic's bridges take their levels from the supply, so they are
    left out."""
    lines = sorted(" ".join(match[1].split()) for match in map(DEVICE.match, listing)
                   if match and not BRIDGE.search(match[1]))
    if not lines:
        raise RuntimeError("the expanded listing holds no device lines")
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def counted_edges(waves, supply):
    """Falling edges of ABOVE after the load came on, each of which closes one counted cycle and opens
    the next."""
    falls = measure.rising_edges(waves["time"], supply - waves["v(xpump.above)"], supply)
    return falls[falls > LOAD_ON]


def enough_cycles(waves, supply):
    """Whether the waveform so far holds the whole regulation cycles that a read needs."""
    edges = counted_edges(waves, supply)
    return len(edges) >= 2 and edges[-1] - edges[0] >= SPAN


def read(deck, folder, name, code, vdd, temp):
    """Regulate at one code, supply and temperature, and return the figures of its whole cycles and
    the digest of the devices that the run drew."""
    waves_file = folder / f"{name}.txt"
    write = ["set wr_singlescale", "set wr_vecnames",
             f"wrdata {waves_file.name} v(vhv) v(vdd) i(vsupply) i(vload_sense) v(xpump.above)"]
    session = Session(deck, folder, name)
    try:
        output = session.send([
            f"alterparam code={code}",
            f"alterparam vdd={vdd}",
            "reset",
            f"option temp={temp}",
        ])
        refuse_errors(name, output)
        drawn = drawn_devices(session.send(["listing e"]))

        # run to each pause, and go on while the cycles are too few
        pause = FIRST_PAUSE
        command = f"tran 0.2n {LIMIT} 0 1n"
        while True:
            refuse_errors(name, session.send([f"stop when time > {pause}", command, "delete all"] + write))
            waves = measure.read_waves(waves_file)
            if enough_cycles(waves, vdd) or waves["time"][-1] >= LIMIT * (1 - 1e-6):
                break
            pause += PAUSE_STEP
            command = "resume"
    finally:
        session.close()

    t = waves["time"]
    if not enough_cycles(waves, vdd):
        raise RuntimeError(f"{name}: the transient ended at {t[-1]:.4g} s without whole regulation "
                           f"cycles spanning {SPAN:.4g} s from the first fall of ABOVE")
    return figures.regulation(waves, counted_edges(waves, vdd)[0], t[-1], vdd, falling=True), drawn


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    deck = write_deck(folder)

    # Each read runs in an ngspice process of its own, because the logic's Icarus simulation runs
    # only once in a process. Every read must therefore show that it drew the devices of the first.
    drawn = []

    done = {}

    def regulate(name, code, vdd, temp):
        # the same code, supply and temperature on the same draw give the same waveform
        if (code, vdd, temp) in done:
            return done[code, vdd, temp]
        result, devices = read(deck, folder, name, code, vdd, temp)
        if drawn and devices != drawn[0]:
            sys.exit(f"trim: {name} drew other devices than the first read of this sample")
        drawn.append(devices)
        done[code, vdd, temp] = result
        return result

    results = {}
    readings = [regulate(f"read_code{code}", code, READ_VDD, READ_TEMP)["vhv_mean_v"] for code in READ_CODES]
    results["vhv_read0_v"], results["vhv_read15_v"] = readings

    # The untrimmed mean is read at the nominal code under the read's supply and temperature, where
    # the spread before trim is judged. A corner away from those conditions has no use for it.
    if (corner_vdd, corner_temp) == (READ_VDD, READ_TEMP):
        results["vhv_untrimmed_v"] = regulate("untrimmed", NOMINAL_CODE, READ_VDD, READ_TEMP)["vhv_mean_v"]
    try:
        code, _ = trim.choose_code(readings, list(READ_CODES))
    except trim.TrimError as error:
        sys.exit(f"trim refused the readings {readings}: {error}")
    verify = regulate("verify", code, corner_vdd, corner_temp)

    results.update({
        "code": code,
        "vhv_mean_v": verify["vhv_mean_v"],
        "ripple_mv": verify["ripple_mv"],
        "efficiency_pct": verify["efficiency_pct"],
        "cpu_s": sum(usage.ru_utime + usage.ru_stime for usage in
                     (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))),
    })
    for name, value in results.items():
        if not np.isfinite(value):
            sys.exit(f"trim: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
