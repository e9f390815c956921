"""Plots VHV, MID and READY of a start-up run written by benches/sim.sp."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from moundpump import measure  # noqa: E402


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_startup.py WAVES PNG TITLE")
    waves = measure.read_waves(argv[1])
    time_us = 1e6 * waves["time"]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time_us, waves["v(vhv)"], label="VHV")
    upper.plot(time_us, waves["v(xpump.mid)"], label="MID")
    upper.axhspan(3.0 * 0.975, 3.0 * 1.025, color="0.9", label="3.00 V +- 2.5 %")
    upper.set_ylabel("V")
    upper.legend(loc="upper left")
    upper.set_title(argv[3], fontsize=9)
    lower.plot(time_us, waves["v(en)"], label="EN")
    lower.plot(time_us, waves["v(ready)"], label="READY")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)


if __name__ == "__main__":
    main(sys.argv)
