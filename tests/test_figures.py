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


LEAKAGE = 33.6e-9
EDGE_CHARGE = 0.15e-15
CLOCK = 100e-9


def off_waves(end=0.41e-6, first_cycle_charge=EDGE_CHARGE):
    """A disabled pump that leaks LEAKAGE and draws EDGE_CHARGE 0.5 ns after each clock edge.

    The first clock cycle draws first_cycle_charge at each of its edges instead.
    """
    t = np.linspace(0, end, int(round(end / 0.1e-9)) + 1)
    phase = np.mod(t, CLOCK)
    clock = np.interp(phase, [0, 0.2e-9, 50e-9, 50.2e-9, CLOCK], [0, VDD, VDD, 0, 0])
    supply = np.full_like(t, LEAKAGE)
    for edge in np.arange(0, end, CLOCK / 2):
        charge = first_cycle_charge if edge < CLOCK else EDGE_CHARGE
        inside = (t >= edge + 0.5e-9) & (t < edge + 1.5e-9)
        supply[inside] += charge / 1e-9
    return {"time": t, "v(vhv)": np.zeros_like(t), "v(clk)": clock, "i(vsupply)": -supply}


def test_off_known_answer():
    result = figures.off(off_waves())
    assert result["idd_na"] == pytest.approx(1e9 * (LEAKAGE + 2 * EDGE_CHARGE / CLOCK), rel=1e-3)


def test_off_leaves_out_the_first_cycle():
    result = figures.off(off_waves(first_cycle_charge=10 * EDGE_CHARGE))
    assert result["idd_na"] == pytest.approx(1e9 * (LEAKAGE + 2 * EDGE_CHARGE / CLOCK), rel=1e-3)


def test_off_counts_whole_cycles_only():
    # a run that stops inside a cycle gives the same mean as one that stops at its end
    short = figures.off(off_waves(end=0.41e-6))
    long = figures.off(off_waves(end=0.47e-6))
    assert long["idd_na"] == pytest.approx(short["idd_na"], rel=1e-6)


def test_off_needs_a_whole_clock_cycle():
    with pytest.raises(ValueError, match="rises 1 times"):
        figures.off(off_waves(end=0.15e-6))


RUN_RISES = 0.4e-6


def ready_waves(end=0.72e-6, ready_level=0.4e-3):
    """A pump whose RUN rises at a CKG edge at 0.4 us and whose rail climbs from there, READY held low."""
    t = np.linspace(0, end, int(round(end / 0.1e-9)) + 1)
    phase = np.mod(t, CLOCK)
    clock = np.interp(phase, [0, 0.2e-9, 50e-9, 50.2e-9, CLOCK], [0, VDD, VDD, 0, 0])
    run = np.where(t > RUN_RISES + 0.3e-9, VDD, 0.0)
    vhv = np.clip((t - RUN_RISES) * 3e6, 0.05, None)
    ready = np.full_like(t, ready_level)
    return {"time": t, "v(vhv)": vhv, "v(ready)": ready, "v(xpump.ckg)": clock, "v(xpump.xcontrol.run)": run}


def test_ready_known_answer():
    waves = ready_waves()
    waves["v(ready)"][np.argmin(np.abs(waves["time"] - 0.65e-6))] = 0.03
    assert figures.ready(waves)["ready_early_v"] == pytest.approx(0.03)


def test_ready_leaves_out_the_first_50_ns():
    waves = ready_waves()
    waves["v(ready)"][waves["time"] < 40e-9] = 0.25
    assert figures.ready(waves)["ready_early_v"] == pytest.approx(0.4e-3)


def test_ready_needs_three_periods_after_run():
    # the third CKG edge after RUN is at 0.7 us, and READY needs some nanoseconds to follow it
    with pytest.raises(ValueError, match="before READY can follow"):
        figures.ready(ready_waves(end=0.705e-6))


def test_ready_needs_run_to_rise():
    waves = ready_waves()
    waves["v(xpump.xcontrol.run)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="RUN never rises"):
        figures.ready(waves)

def heavy_waves(falls, end):
    """A rail that holds 3.02 V until the load comes on and then a sawtooth falling from 3.05 V to
    2.95 V in each 0.5 us from 0.4 us, with ABOVE high except for 50 ns from each fall."""
    t = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    vhv = np.where(t < 0.4e-6, 3.02, 3.05 - 0.1 * ((t - 0.4e-6) % 0.5e-6) / 0.5e-6)
    above = np.full_like(t, VDD)
    for fall in falls:
        above[(t >= fall) & (t < fall + 50e-9)] = 0
    return {"time": t, "v(vhv)": vhv, "v(xpump.above)": above}


def test_heavy_mean_over_the_whole_cycles_from_the_first_fall_after_the_load_comes_on():
    # the fall at 0.2 us comes before the load and is left out, and the cycles from 0.4 to 1.4 us hold two whole sawtooths, whose mean is 3.00 V
    # each edge lands half a sample early, where the sawtooth has already jumped back, which moves the mean by 0.1 mV
    result = figures.heavy(heavy_waves([0.2e-6, 0.4e-6, 0.9e-6, 1.4e-6], end=1.5e-6))
    assert result["vhv_mean_v"] == pytest.approx(3.0, abs=2e-4)


def test_heavy_without_two_falls_after_the_load_averages_the_run_from_the_load():
    waves = heavy_waves([0.4e-6], end=1.5e-6)
    expected = float(np.mean(waves["v(vhv)"][waves["time"] >= figures.T_HEAVY_LOAD_ON]))
    assert figures.heavy(waves)["vhv_mean_v"] == pytest.approx(expected, abs=1e-4)


def test_heavy_needs_the_corner_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(ValueError, match="SIGNOFF_VDD"):
        figures.heavy(heavy_waves([0.4e-6, 0.9e-6], end=1.5e-6))


def sim_waves(t_reached, end):
    """A rail that rises linearly from the enable edge to 3.0 V at t_reached and then holds a sawtooth
    of 20 mV, with ABOVE rising at the top of each tooth and every junction reverse-biased."""
    t = np.linspace(0, end, int(round(end / 1e-9)) + 1)
    ramp = np.clip((t - figures.T_ENABLE) / (t_reached - figures.T_ENABLE), 0, 1) * 3.0
    tooth = 0.02 * ((t - t_reached) % 0.5e-6) / 0.5e-6
    vhv = np.where(t < t_reached, ramp, 2.99 + tooth)
    above = np.where((t > t_reached) & ((t - t_reached) % 0.5e-6 < 50e-9), VDD, 0.0)
    waves = disable_waves(end=end)
    waves = {name: np.interp(t, waves["time"], column) for name, column in waves.items()}
    waves.update({"time": t, "v(vhv)": vhv, "v(xpump.above)": above, "v(ready)": np.full_like(t, VDD),
                  "i(vsupply)": np.full_like(t, -150e-6), "i(vload_sense)": np.full_like(t, 50e-6)})
    return waves


def test_sim_settling_with_a_final_window_after_it():
    # the 1 us running mean of a 0.75 V/us ramp enters the 2 % band 0.6 us after the rail reaches 3.0 V
    result = figures.sim(sim_waves(t_reached=figures.T_ENABLE + 4e-6, end=figures.T_ENABLE + 9.8e-6))
    assert result["t_settle_us"] == pytest.approx(4.6, abs=0.01)
    assert result["vhv_mean_v"] == pytest.approx(3.0, abs=1e-3)


def test_sim_fails_when_the_run_ends_inside_the_final_window():
    with pytest.raises(ValueError, match="short of the 5 us final window"):
        figures.sim(sim_waves(t_reached=figures.T_ENABLE + 4e-6, end=figures.T_ENABLE + 9.3e-6))
