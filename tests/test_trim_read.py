import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)

SUPPLY = 1.2


def above_waves(first_fall, period, end):
    """ABOVE high from the start until first_fall, then low and high for half a period each."""
    t = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    phase = np.mod(t - first_fall, period)
    above = np.where((t < first_fall) | (phase >= period / 2), SUPPLY, 0.0)
    return {"time": t, "v(xpump.above)": above}


def test_cycles_count_from_the_first_fall():
    waves = above_waves(0.45e-6, 0.3e-6, 1.1e-6)
    edges = trim_bench.counted_edges(waves, SUPPLY)
    assert np.allclose(edges, [0.45e-6, 0.75e-6, 1.05e-6], atol=2e-9)
    assert trim_bench.enough_cycles(waves, SUPPLY)


def test_two_edges_short_of_the_span_are_not_enough():
    waves = above_waves(0.45e-6, 0.3e-6, 1.0e-6)
    assert not trim_bench.enough_cycles(waves, SUPPLY)


def test_figures_over_cycles_between_falls():
    period, first_fall, end = 0.3e-6, 0.45e-6, 1.1e-6
    waves = above_waves(first_fall, period, end)
    t = waves["time"]
    ripple = np.where(t < first_fall, 0.0, 0.01 * np.sin(2 * np.pi * (t - first_fall) / period))
    waves["v(vhv)"] = 3.0 + ripple
    waves["v(vdd)"] = np.full_like(t, SUPPLY)
    waves["i(vload_sense)"] = np.full_like(t, 50e-6)
    waves["i(vsupply)"] = -waves["v(vhv)"] * 50e-6 / SUPPLY / 0.6
    result = figures.regulation(waves, first_fall, end, SUPPLY, falling=True)
    assert abs(result["vhv_mean_v"] - 3.0) < 1e-6
    assert abs(result["efficiency_pct"] - 60.0) < 1e-6
    assert abs(result["ripple_mv"] - 20.0) < 0.1


def test_a_start_under_the_set_point_counts_after_the_load_comes_on():
    waves = above_waves(0.2e-6, 0.3e-6, 1.3e-6)
    assert trim_bench.LOAD_ON < 0.5e-6
    assert np.allclose(trim_bench.counted_edges(waves, SUPPLY), [0.5e-6, 0.8e-6, 1.1e-6], atol=2e-9)
