import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import figures  # noqa: E402

SUPPLY = 1.2
T_DISABLE, T_ENABLE, T_EMPTY_START = 2e-6, 4e-6, 6e-6
TAU = 3e-6


def node(slice_index, stage, name):
    return f"v(xpump.xs{slice_index}.xstage{stage}.{name})"


def disable_waves(end=20e-6, bumps=()):
    """Pump nodes all reverse-biased, EN falling, rising and falling again, the rail emptying after the last fall.

    Each bump (column, time, level) sets one column to a level at the sample nearest that time.
    """
    t = np.linspace(0, end, int(round(end / 10e-9)) + 1)
    en = np.where((t < T_DISABLE) | ((t >= T_ENABLE) & (t < T_EMPTY_START)), SUPPLY, 0.0)
    vhv = np.interp(t, [0, T_DISABLE, T_ENABLE, 5e-6, T_EMPTY_START], [3.0, 3.0, 2.2, 3.0, 3.0])
    vhv = np.where(t > T_EMPTY_START, 3.0 * np.exp(-(t - T_EMPTY_START) / TAU), vhv)
    waves = {"time": t, "v(en)": en, "v(vhv)": vhv, "v(vdd)": np.full_like(t, 1.2)}
    for name in ("vin", "mid", "vddsw"):
        waves[f"v(xpump.{name})"] = np.full_like(t, 1.0)
    for slice_index in range(4):
        for stage in (1, 2):
            for name, level in (("a", 1.0), ("b", 1.0), ("well", 3.5), ("pwell", 0.0)):
                waves[node(slice_index, stage, name)] = np.full_like(t, level)
    for column, time, level in bumps:
        waves[column] = waves[column].copy()
        waves[column][np.argmin(np.abs(t - time))] = level
    return waves


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))


def test_disable_known_answers():
    bumps = [
        (node(1, 2, "a"), 3e-6, 3.65),       # p+ over its well by 0.15 V in the first disabled span
        (node(2, 1, "b"), 12e-6, 3.71),      # 0.21 V in the second
        (node(0, 2, "b"), 5e-6, 3.77),       # 0.27 V while re-enabled
        (node(3, 1, "pwell"), 3e-6, 1.12),   # p-well over its n+ nodes by 0.12 V while disabled
        (node(3, 2, "pwell"), 5.5e-6, 1.09),  # 0.09 V while re-enabled
        (node(0, 1, "a"), 1e-6, 4.5),        # before the first disable, counted nowhere
        (node(0, 1, "pwell"), 1e-6, 1.5),
    ]
    result = figures.disable(disable_waves(bumps=bumps))
    assert result["vfwd_disable_v"] == pytest.approx(0.21, abs=1e-9)
    assert result["vfwd_n_disable_v"] == pytest.approx(0.12, abs=1e-9)
    assert result["vfwd_reenable_v"] == pytest.approx(0.27, abs=1e-9)
    assert result["vfwd_n_reenable_v"] == pytest.approx(0.09, abs=1e-9)
    assert result["vhv_reenable_v"] == pytest.approx(2.2, abs=5e-3)
    assert result["t_empty_us"] == pytest.approx(1e6 * TAU * np.log(30), abs=0.02)


def test_disable_worst_of_both_spans_in_either_order():
    first = figures.disable(disable_waves(bumps=[(node(1, 1, "a"), 3e-6, 3.75), (node(1, 1, "b"), 15e-6, 3.6)]))
    second = figures.disable(disable_waves(bumps=[(node(1, 1, "a"), 3e-6, 3.6), (node(1, 1, "b"), 15e-6, 3.75)]))
    assert first["vfwd_disable_v"] == pytest.approx(0.25, abs=1e-9)
    assert second["vfwd_disable_v"] == pytest.approx(0.25, abs=1e-9)


def test_disable_reverse_bias_prints_negative():
    result = figures.disable(disable_waves())
    assert result["vfwd_disable_v"] == pytest.approx(-0.2, abs=1e-9)
    assert result["vfwd_n_reenable_v"] == pytest.approx(-1.0, abs=1e-9)


def test_disable_fails_when_the_rail_never_empties():
    with pytest.raises(ValueError, match="never under 0.1 V"):
        figures.disable(disable_waves(end=12e-6))


def test_disable_fails_without_three_enable_edges():
    waves = disable_waves()
    waves["v(en)"] = np.where(waves["time"] < T_DISABLE, SUPPLY, 0.0)
    with pytest.raises(ValueError, match="crosses half the supply 1 times"):
        figures.disable(waves)


def test_disable_fails_when_en_starts_low():
    waves = disable_waves()
    waves["v(en)"] = SUPPLY - waves["v(en)"]
    with pytest.raises(ValueError, match="EN must start high"):
        figures.disable(waves)


def test_disable_fails_on_a_missing_node():
    waves = disable_waves()
    del waves[node(2, 2, "pwell")]
    with pytest.raises(ValueError, match="no column"):
        figures.disable(waves)


def test_disable_needs_the_corner_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(ValueError, match="SIGNOFF_VDD"):
        figures.disable(disable_waves())
