import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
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


def test_cycles_count_from_the_first_rise_after_the_first_fall():
    waves = above_waves(0.45e-6, 0.3e-6, 1.3e-6)
    edges = trim_bench.counted_edges(waves, SUPPLY)
    assert np.allclose(edges, [0.6e-6, 0.9e-6, 1.2e-6], atol=2e-9)
    assert trim_bench.enough_cycles(waves, SUPPLY)


def test_two_edges_short_of_the_span_are_not_enough():
    waves = above_waves(0.45e-6, 0.3e-6, 1.0e-6)
    assert not trim_bench.enough_cycles(waves, SUPPLY)


def test_a_start_under_the_set_point_is_refused():
    assert trim_bench.start_fault(above_waves(0.45e-6, 0.3e-6, 1.3e-6), SUPPLY) is None
    fault = trim_bench.start_fault(above_waves(0.2e-6, 0.3e-6, 1.3e-6), SUPPLY)
    assert fault and "before the load came on" in fault
