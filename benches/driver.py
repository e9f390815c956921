import os
import sys
from time import process_time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from moundpump.measure import crossing_levels, read_waves, shoot_through

HALF_PERIOD = 50e-9
FIRST_EDGE = 20e-9

# strokes start 5 ns ahead of each clock edge, while both plates still rest
STROKE_LEAD = 5e-9


def main():
    waves = read_waves(os.path.join(os.environ["SIGNOFF_DIR"], "driver_waves.txt"))
    time = waves["time"]
    supply = np.mean(waves["v(vdd)"])

    start = FIRST_EDGE + 2 * HALF_PERIOD - STROKE_LEAD
    count = int((time[-1] - start) // HALF_PERIOD)
    strokes = [(start + k * HALF_PERIOD, start + (k + 1) * HALF_PERIOD) for k in range(count)]
    if not strokes:
        sys.exit("driver.py: the run is too short for one stroke")

    levels = crossing_levels(time, waves["v(plate_a)"], waves["v(plate_b)"], strokes[0][0], strokes[-1][1])
    if len(levels) < count:
        sys.exit(f"driver.py: {len(levels)} plate crossings in {count} strokes")
    print(f"crossing_low_pct = {100 * min(levels) / supply:.2f}")
    print(f"crossing_high_pct = {100 * max(levels) / supply:.2f}")

    charges = []
    for plate in ("a", "b"):
        charges += shoot_through(time, waves[f"supply_{plate}"], waves[f"load_{plate}"], strokes)
    print(f"shoot_through_pc = {max(charges) * 1e12:.4f}")
    print(f"cpu_post_s = {process_time():.2f}")


if __name__ == "__main__":
    main()
