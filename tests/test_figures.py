import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import figures  # noqa: E402

VDD = 1.2
C_OUT = 200e-12
QUIESCENT = 15e-6
RAIL = 0.76e-6
PERIOD = 5.6e-6
BURST = 0.1e-6


def noload_waves(ratios, first_burst=0.8e-6, end=7.0e-6):
    """A rail that droops at RAIL with ABOVE high, and bursts that each put back one period's charge.

    Burst k starts at first_burst + k * PERIOD with ABOVE low and draws ratios[k] times its output
    charge from the supply on top of QUIESCENT.
    """
    t = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    starts = first_burst + PERIOD * np.arange(len(ratios))
    q_out = RAIL * PERIOD
    vhv = np.full_like(t, 3.02 + RAIL * first_burst / C_OUT)
    supply = np.full_like(t, QUIESCENT)
    above = np.full_like(t, VDD)
    for start, ratio in zip(starts, ratios):
        inside = (t >= start) & (t < start + BURST)
        supply[inside] += ratio * q_out / BURST
        above[inside] = 0.0
    # the rail droops always and rises by the delivered charge through each burst
    delivered = sum(np.clip((t - start) / BURST, 0, 1) for start in starts) * q_out
    vhv = vhv - RAIL * t / C_OUT + delivered / C_OUT
    return {"time": t, "v(vhv)": vhv, "i(vsupply)": -supply, "v(xpump.above)": above}


@pytest.fixture(autouse=True)
def corner_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_noload_known_answer():
    # both read the first burst; a cycle taken between rising edges would hold the second
    result = figures.noload(noload_waves([3.5, 4.0]))
    assert result["idd_estimate_ua"] == pytest.approx(1e6 * (QUIESCENT + 3.5 * RAIL), rel=2e-3)
    assert result["idd_direct_ua"] == pytest.approx(1e6 * (QUIESCENT + 3.5 * RAIL), rel=2e-3)
    assert result["idd_ua"] == result["idd_direct_ua"]
    assert result["burst_ratio"] == pytest.approx(3.5, rel=2e-3)
    assert result["whole_cycles_us"] == pytest.approx(1e6 * PERIOD, rel=1e-3)
    assert result["cycle_rail_shift_mv"] == pytest.approx(0.0, abs=0.01)


def test_noload_direct_mean_over_two_cycles():
    # a second burst at 4.0 inside the span moves the direct mean, the first burst's estimate not
    waves = noload_waves([3.5, 4.0, 3.5], end=12.6e-6)
    result = figures.noload(waves)
    assert result["idd_direct_ua"] == pytest.approx(1e6 * (QUIESCENT + 3.75 * RAIL), rel=2e-3)
    assert result["idd_estimate_ua"] == pytest.approx(1e6 * (QUIESCENT + 3.5 * RAIL), rel=2e-3)


def test_noload_refuses_a_first_burst_under_three():
    with pytest.raises(ValueError, match="2.40 is under 3"):
        figures.noload(noload_waves([2.4, 3.5]))


def test_noload_needs_a_whole_cycle_from_the_first_burst():
    with pytest.raises(ValueError, match="rises 1 times"):
        figures.noload(noload_waves([3.5, 3.5], end=6.0e-6))


def test_noload_missing_column():
    waves = noload_waves([3.5, 3.5])
    del waves["v(xpump.above)"]
    with pytest.raises(ValueError, match="above"):
        figures.noload(waves)
