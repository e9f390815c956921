"""Production trim of one sample: reads at codes 0 and 15 (27 C, 1.2 V), code choice, verify at the corner.

Every read runs in one ngspice session through alterparam and reset, so the sample keeps one
mismatch draw throughout.
"""

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moundpump import measure, trim  # noqa: E402

READ_VDD = 1.2
READ_TEMP = 27.0
READ_CODES = (0, 15)
NOMINAL_CODE = 8
LOAD = 50e-6
WINDOW = 0.5e-6
STOP = 1.2e-6
OFFSET = 0.09
LARGEST_STEPS = ("1n", "0.7n", "0.45n")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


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
        project_text("cells/moundpump.sp"),
        project_text("benches/fixture.sp"),
        project_text("benches/regulating.sp"),
        "venable en_source 0 {vdd}",
        "renable en_source en 50",
        "vload load_enable 0 1",
        ".options method=gear reltol=1e-4",
        ".end",
    ]
    deck = folder / "trim.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


class Session:
    """One interactive ngspice process fed through a pipe."""

    def __init__(self, deck, folder):
        self.log = open(folder / "trim_ngspice.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.send(["set num_threads=1"])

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
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=60)
        self.log.close()


def read(session, folder, name, code, vdd, temp):
    """Regulate at one code, supply and temperature and return the window figures.

    A read that stops with "timestep too small" after a clock edge is run again with a smaller
    largest step, at most three attempts, in the same session and so on the same sample.
    """
    waves_file = folder / f"{name}.txt"
    for largest_step in LARGEST_STEPS:
        output = session.send([
            f"alterparam code={code}",
            f"alterparam vdd={vdd}",
            "reset",
            f"option temp={temp}",
            f"tran 0.2n {STOP} 0 {largest_step} uic",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {waves_file.name} v(vhv) v(vdd) i(vsupply) i(vload_sense)",
            "destroy all",
        ])
        stopped = [line for line in output if "timestep too small" in line.lower() or "aborted" in line.lower()]
        broken = [line for line in output if line.lstrip().lower().startswith(("error", "fatal"))]
        if broken and not stopped:
            raise RuntimeError(f"{name}: {broken[0].strip()}")
        if not stopped:
            break
        print(f"{name}: largest step {largest_step} stopped early", file=sys.stderr)
    else:
        raise RuntimeError(f"{name}: every attempt stopped with timestep too small")
    waves = measure.read_waves(waves_file)
    t = waves["time"]
    t0, t1 = t[-1] - WINDOW, t[-1]
    vhv = waves["v(vhv)"]
    p_out = vhv * waves["i(vload_sense)"]
    p_in = -waves["v(vdd)"] * waves["i(vsupply)"]
    return {
        "mean": measure.window_mean(t, vhv, t0, t1),
        "ripple": measure.peak_to_peak(t, vhv, t0, t1),
        "efficiency": measure.efficiency_percent(t, p_out, p_in, t0, t1),
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    session = Session(write_deck(folder), folder)

    readings = [read(session, folder, f"read_code{code}", code, READ_VDD, READ_TEMP)["mean"]
                for code in READ_CODES]
    untrimmed = read(session, folder, "untrimmed", NOMINAL_CODE, corner_vdd, corner_temp)
    try:
        code, _ = trim.choose_code(readings, list(READ_CODES))
    except trim.TrimError as error:
        session.close()
        sys.exit(f"trim refused the readings {readings}: {error}")
    verify = read(session, folder, "verify", code, corner_vdd, corner_temp)
    session.close()

    figures = {
        "vhv_read0_v": readings[0],
        "vhv_read15_v": readings[1],
        "vhv_untrimmed_v": untrimmed["mean"],
        "code": code,
        "vhv_mean_v": verify["mean"],
        "ripple_mv": 1e3 * verify["ripple"],
        "efficiency_pct": verify["efficiency"],
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            sys.exit(f"trim: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
