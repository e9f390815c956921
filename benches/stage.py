import os
import sys
from time import process_time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from moundpump.measure import column, forward_bias, read_waves

# p+ terminals of the stage's PMOS over their n-well, and its isolated p-well over the n+ terminals and its n-well
PMOS = [("v(xstage.a)", "v(xstage.well)"), ("v(xstage.b)", "v(xstage.well)"), ("v(mid)", "v(xstage.well)")]
NMOS = [("v(xstage.pwell)", "v(xstage.a)"), ("v(xstage.pwell)", "v(xstage.b)"),
        ("v(xstage.pwell)", "v(vin)"), ("v(xstage.pwell)", "v(xstage.well)")]


def main():
    waves = read_waves(os.path.join(os.environ["SIGNOFF_DIR"], "stage_waves.txt"))
    time = column(waves, "time")
    start, end = time[0], time[-1]
    vfwd, _ = forward_bias(waves, PMOS, start, end)
    vfwd_n, _ = forward_bias(waves, NMOS, start, end)
    print(f"vfwd_max_v = {vfwd:.4f}")
    print(f"vfwd_n_max_v = {vfwd_n:.4f}")
    print(f"cpu_post_s = {process_time():.2f}")


if __name__ == "__main__":
    main()
