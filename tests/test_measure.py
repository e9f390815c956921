from pathlib import Path

import numpy as np
import pytest

from moundpump.measure import (
    burst_charge,
    crossing_levels,
    efficiency_percent,
    forward_bias,
    largest_shift,
    logic_edges,
    peak_to_peak,
    read_waves,
    regulated_supply_current,
    rising_edges,
    settle_time,
    shoot_through,
    whole_cycles,
    window_mean,
)

CASES = Path(__file__).resolve().parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


# read_waves

def test_read_waves_case_file():
    waves = read_waves(CASES / "waves_small.txt")
    assert list(waves) == ["time", "v(a)", "v(b)", "i(vx)"]
    assert waves["time"] == pytest.approx([0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert waves["v(a)"] == pytest.approx([0, 0.3, 0.6, 0.9, 1.2])
    assert waves["v(b)"] == pytest.approx([1.2, 0.9, 0.6, 0.3, 0.0])
    assert waves["i(vx)"] == pytest.approx([-1e-4, 0, 1e-4, 2e-4, 3e-4])


def test_read_waves_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        read_waves(tmp_path / "absent.txt")


def test_read_waves_missing_column(tmp_path):
    path = write(tmp_path / "short.txt", " time v(a) v(b)\n 0 0 1\n 1e-9 0.5\n 2e-9 1 0\n")
    with pytest.raises(ValueError, match="2 values for 3 columns"):
        read_waves(path)


def test_read_waves_unparsed_line(tmp_path):
    path = write(tmp_path / "garbled.txt", " time v(a)\n 0 0\n 1e-9 0.5\n Note: simulation interrupted\n")
    with pytest.raises(ValueError):
        read_waves(path)


def test_read_waves_unreadable_number(tmp_path):
    path = write(tmp_path / "garbled.txt", " time v(a)\n 0 0\n 1e-9 0.5x\n")
    with pytest.raises(ValueError, match="cannot read"):
        read_waves(path)


def test_read_waves_nan(tmp_path):
    path = write(tmp_path / "nan.txt", " time v(a)\n 0 0\n 1e-9 nan\n 2e-9 1\n")
    with pytest.raises(ValueError, match="non-finite"):
        read_waves(path)


def test_read_waves_empty(tmp_path):
    with pytest.raises(ValueError):
        read_waves(write(tmp_path / "empty.txt", ""))


def test_read_waves_header_only(tmp_path):
    with pytest.raises(ValueError):
        read_waves(write(tmp_path / "header.txt", " time v(a)\n"))


# window_mean

def test_window_mean_ramp_with_interpolated_ends():
    t = np.linspace(0, 1, 11)
    assert window_mean(t, t, 0.25, 0.65) == pytest.approx(0.45)


def test_window_mean_quarter_duty():
    t = np.linspace(0, 4e-6, 40001)
    y = np.where((t % 100e-9) < 25e-9, 3.0, 0.0)
    assert window_mean(t, y, 1e-6, 3e-6) == pytest.approx(0.75, rel=2e-3)


def test_window_mean_sign():
    t = np.linspace(0, 1, 101)
    assert window_mean(t, -2 * t, 0, 1) == pytest.approx(-1.0)


def test_window_mean_outside_data():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        window_mean(t, t, 0.5, 1.5)
    with pytest.raises(ValueError):
        window_mean(t, t, 0.6, 0.4)


def test_window_mean_nan():
    t = np.linspace(0, 1, 11)
    y = t.copy()
    y[3] = np.nan
    with pytest.raises(ValueError):
        window_mean(t, y, 0, 1)


# peak_to_peak

def test_peak_to_peak_sine():
    t = np.linspace(0, 1e-6, 10001)
    y = 3.0 + 0.075 * np.sin(2 * np.pi * 10e6 * t)
    assert peak_to_peak(t, y, 0.2e-6, 0.8e-6) == pytest.approx(0.150, rel=1e-3)


def test_peak_to_peak_ignores_outside_window():
    t = np.linspace(0, 1, 1001)
    y = np.where(t < 0.1, 5.0, 0.2 * t)
    assert peak_to_peak(t, y, 0.5, 1.0) == pytest.approx(0.1)


# settle_time

def step_with_ripple(t_edge, t_step, end=30e-6):
    t = np.arange(0, end, 1e-9)
    y = np.where(t >= t_step, 3.0, 0.0) + 0.05 * np.sin(2 * np.pi * 10e6 * t)
    return t, y


def test_settle_time_step():
    # a step 3 us after the edge enters the 2 % band of a 1 us trailing mean 0.98 us later
    t, y = step_with_ripple(1e-6, 4e-6)
    assert settle_time(t, y, 1e-6) == pytest.approx(3.98e-6, abs=5e-9)


def test_settle_time_counts_a_late_excursion():
    t, y = step_with_ripple(1e-6, 4e-6)
    y = np.where((t > 12e-6) & (t < 12.5e-6), 2.0, y)
    # mean over the dip is 2.5 V at worst, back within 2 % once 0.5 us of it leaves the window
    expected = 12.5e-6 + 1e-6 - (0.02 * 3.0 / 1.0) * 1e-6 - 1e-6
    assert settle_time(t, y, 1e-6) == pytest.approx(expected, abs=5e-9)


def test_settle_time_already_settled():
    t = np.arange(0, 20e-6, 1e-9)
    y = np.full_like(t, 3.0)
    assert settle_time(t, y, 2e-6) == pytest.approx(0.0)


def test_settle_time_never_settles():
    t = np.arange(0, 20e-6, 1e-9)
    y = np.where(t > 19.9e-6, 0.0, 3.0)
    with pytest.raises(ValueError):
        settle_time(t, y, 1e-6)


def test_settle_time_edge_too_late():
    t = np.arange(0, 8e-6, 1e-9)
    with pytest.raises(ValueError):
        settle_time(t, np.ones_like(t), 4e-6)


# efficiency_percent

def test_efficiency_percent():
    t = np.linspace(0, 1e-6, 101)
    p_out = np.full_like(t, 150e-6)
    p_in = np.full_like(t, 300e-6) + 50e-6 * np.sin(2 * np.pi * 10e6 * t)
    assert efficiency_percent(t, p_out, p_in, 0, 1e-6) == pytest.approx(50.0, rel=1e-3)
    assert efficiency_percent(t, p_in, p_out, 0, 1e-6) == pytest.approx(200.0, rel=1e-3)


def test_efficiency_percent_no_input_power():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        efficiency_percent(t, np.ones_like(t), -np.ones_like(t), 0, 1e-6)


# forward_bias

@pytest.fixture
def junctions():
    t = np.linspace(0, 1e-6, 1001)
    pulse = np.exp(-(((t - 0.5e-6) / 20e-9) ** 2))
    return {
        "time": t,
        "v(p1)": 1.0 + 0.10 * pulse,
        "v(p2)": 1.0 + 0.35 * pulse,
        "v(p3)": 1.0 - 0.20 * pulse,
        "v(well)": np.full_like(t, 1.0),
        "v(early)": np.where(t < 0.1e-6, 2.0, 0.0),
    }


def test_forward_bias_both_orders(junctions):
    pairs = [("v(p1)", "v(well)"), ("v(p2)", "v(well)"), ("v(p3)", "v(well)")]
    for order in (pairs, pairs[::-1]):
        value, pair = forward_bias(junctions, order, 0.2e-6, 0.9e-6)
        assert value == pytest.approx(0.35, abs=1e-6)
        assert pair == ("v(p2)", "v(well)")


def test_forward_bias_sign(junctions):
    value, pair = forward_bias(junctions, [("v(well)", "v(p3)"), ("v(well)", "v(p2)")], 0.2e-6, 0.9e-6)
    assert value == pytest.approx(0.20, abs=1e-6)
    assert pair == ("v(well)", "v(p3)")


def test_forward_bias_reverse_only(junctions):
    value, _ = forward_bias(junctions, [("v(p3)", "v(well)")], 0.2e-6, 0.9e-6)
    assert value == pytest.approx(0.0, abs=1e-6)


def test_forward_bias_window(junctions):
    value, _ = forward_bias(junctions, [("v(early)", "v(well)")], 0.2e-6, 0.9e-6)
    assert value == pytest.approx(-1.0)


def test_forward_bias_missing_column(junctions):
    with pytest.raises(ValueError, match="v\\(absent\\)"):
        forward_bias(junctions, [("v(p1)", "v(well)"), ("v(absent)", "v(well)")], 0.2e-6, 0.9e-6)


# shoot_through

def test_shoot_through():
    t = np.linspace(0, 200e-9, 20001)
    first = (t >= 10e-9) & (t < 20e-9)
    second = (t >= 110e-9) & (t < 120e-9)
    i_supply = np.where(first | second, 1e-3, 0.0)
    i_out = np.where(first, 0.6e-3, 0.0) + np.where(second, -0.3e-3, 0.0)
    charges = shoot_through(t, i_supply, i_out, [(0, 100e-9), (100e-9, 200e-9)])
    assert charges[0] == pytest.approx(4e-12, rel=2e-3)
    assert charges[1] == pytest.approx(10e-12, rel=2e-3)


def test_shoot_through_window_outside_data():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        shoot_through(t, np.ones_like(t), np.ones_like(t), [(50e-9, 150e-9)])


# crossing_levels

def crossing_waves():
    period = 10e-9
    t = np.linspace(0, 2 * period, 2001)
    u = np.minimum(t, 2 * period - t) / period
    rising = t <= period
    va = 1.2 * u
    vb = np.where(rising, 1.0 - 0.8 * u, 1.2 - 1.0 * u)
    return t, va, vb


def test_crossing_levels_known():
    t, va, vb = crossing_waves()
    # first crossing at u = 0.5, second at u = 1.2 / 2.2
    levels = crossing_levels(t, va, vb, 0, 20e-9)
    assert levels == pytest.approx([0.6, 1.2 * 1.2 / 2.2], abs=1e-9)


def test_crossing_levels_both_orders():
    t, va, vb = crossing_waves()
    assert crossing_levels(t, vb, va, 0, 20e-9) == pytest.approx(crossing_levels(t, va, vb, 0, 20e-9))


def test_crossing_levels_window():
    t, va, vb = crossing_waves()
    assert crossing_levels(t, va, vb, 0, 9e-9) == pytest.approx([0.6], abs=1e-9)
    assert crossing_levels(t, va, vb, 2e-9, 4e-9) == []


def test_crossing_levels_case_file():
    waves = read_waves(CASES / "waves_small.txt")
    assert crossing_levels(waves["time"], waves["v(a)"], waves["v(b)"], 0, 4e-9) == pytest.approx([0.6])


def _burst_then_idle(ratio, i_quiescent, i_out, c_out=200e-12, lead=0.0):
    """A 1 us burst that lifts the rail by 50 mV after `lead` of droop, then 4 us of droop at i_out."""
    t = np.linspace(0, lead + 5e-6, int(round((lead + 5e-6) / 1e-9)) + 1)
    burst = (t >= lead) & (t <= lead + 1e-6)
    q_out = c_out * 0.05 + i_out * 1e-6
    i_supply = np.where(burst, i_quiescent + ratio * q_out / 1e-6, i_quiescent)
    v = np.where(t < lead, 3.0 + i_out * (lead - t) / c_out,
                 np.where(burst, 3.0 + 0.05 * (t - lead) / 1e-6, 3.05 - i_out * (t - lead - 1e-6) / c_out))
    return t, i_supply, v


def test_regulated_supply_current_known_answer():
    t, i_supply, v = _burst_then_idle(ratio=3.5, i_quiescent=10e-6, i_out=1e-6)
    current = regulated_supply_current(t, i_supply, v, 200e-12, (0, 1e-6), (1e-6, 5e-6))
    assert current == pytest.approx(13.5e-6, rel=1e-3)


def test_regulated_supply_current_scales_with_ratio():
    t, i_supply, v = _burst_then_idle(ratio=6.0, i_quiescent=10e-6, i_out=1e-6)
    current = regulated_supply_current(t, i_supply, v, 200e-12, (0, 1e-6), (1e-6, 5e-6))
    assert current == pytest.approx(16e-6, rel=1e-3)


def test_burst_charge_known_answer():
    t, i_supply, v = _burst_then_idle(ratio=2.4, i_quiescent=10e-6, i_out=1e-6)
    ratio, i_quiescent, i_out = burst_charge(t, i_supply, v, 200e-12, (0, 1e-6), (1e-6, 5e-6))
    assert ratio == pytest.approx(2.4, rel=1e-3)
    assert i_quiescent == pytest.approx(10e-6, rel=1e-3)
    assert i_out == pytest.approx(1e-6, rel=1e-3)


def test_regulated_supply_current_refuses_a_burst_under_three():
    # a burst at 2.4 is still fed from charge stored in the pump, as the no-load start once was
    t, i_supply, v = _burst_then_idle(ratio=2.4, i_quiescent=10e-6, i_out=1e-6)
    with pytest.raises(ValueError, match="ratio of input to output charge 2.40 is under 3"):
        regulated_supply_current(t, i_supply, v, 200e-12, (0, 1e-6), (1e-6, 5e-6))


def test_regulated_supply_current_burst_window_with_idle_time():
    # the window holds 0.5 us of droop before the burst and 0.3 us after it, which both currents take out
    t, i_supply, v = _burst_then_idle(ratio=3.5, i_quiescent=10e-6, i_out=1e-6, lead=0.5e-6)
    current = regulated_supply_current(t, i_supply, v, 200e-12, (0, 1.8e-6), (1.8e-6, 5.5e-6))
    assert current == pytest.approx(13.5e-6, rel=1e-3)


def test_regulated_supply_current_refuses_a_rising_idle_rail():
    t, i_supply, v = _burst_then_idle(ratio=3.0, i_quiescent=10e-6, i_out=-1e-6)
    with pytest.raises(ValueError):
        regulated_supply_current(t, i_supply, v, 200e-12, (0, 1e-6), (1e-6, 5e-6))


def test_regulated_supply_current_refuses_swapped_spans():
    t, i_supply, v = _burst_then_idle(ratio=3.0, i_quiescent=10e-6, i_out=1e-6)
    with pytest.raises(ValueError):
        regulated_supply_current(t, i_supply, v, 200e-12, (1e-6, 5e-6), (0, 1e-6))


# rising_edges and whole_cycles

def logic_wave(t, rises, falls, supply=1.2, edge=2e-9):
    """A logic level with linear edges of `edge` seconds, centred on the given times."""
    level = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        level += np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - fall) / edge + 0.5, 0, 1)
    return supply * level


def test_rising_edges_known_times():
    t = np.linspace(0, 4e-6, 40001)
    above = logic_wave(t, [0.5e-6, 1.7e-6, 2.9e-6], [0.6e-6, 1.8e-6, 3.0e-6])
    assert rising_edges(t, above, 1.2) == pytest.approx([0.5e-6, 1.7e-6, 2.9e-6], abs=1e-12)


def test_rising_edges_not_falling_edges():
    # high for 0.1 us and low for 1.1 us, so falling edges would land 0.1 us late
    t = np.linspace(0, 4e-6, 40001)
    above = logic_wave(t, [0.5e-6, 1.7e-6], [0.6e-6, 1.8e-6])
    assert rising_edges(t, 1.2 - above, 1.2) == pytest.approx([0.6e-6, 1.8e-6], abs=1e-12)


def test_rising_edges_ignore_a_glitch_and_a_start_high():
    t = np.linspace(0, 4e-6, 40001)
    above = logic_wave(t, [-1e-6, 1.7e-6], [0.6e-6, 1.8e-6])
    glitch = (t > 1.0e-6) & (t < 1.05e-6)
    above[glitch] = 0.65
    dip = (t > 2.0e-6) & (t < 2.05e-6)
    above[dip & (above > 1.0)] = 0.45
    assert rising_edges(t, above, 1.2) == pytest.approx([1.7e-6], abs=1e-12)


def test_rising_edges_garbled():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        rising_edges(t, np.zeros(10), 1.2)
    with pytest.raises(ValueError):
        rising_edges(t, np.full(11, np.nan), 1.2)
    with pytest.raises(ValueError):
        rising_edges(t[::-1], np.zeros(11), 1.2)
    with pytest.raises(ValueError):
        rising_edges(t, np.zeros(11), 0.0)


def test_whole_cycles_first_and_last_inside_span():
    t = np.linspace(0, 4e-6, 40001)
    above = logic_wave(t, [0.5e-6, 1.7e-6, 2.9e-6, 3.5e-6], [0.6e-6, 1.8e-6, 3.0e-6, 3.6e-6])
    assert whole_cycles(t, above, 1e-6, 4e-6, 1.2) == pytest.approx((1.7e-6, 3.5e-6), abs=1e-12)
    assert whole_cycles(t, above, 0, 3.2e-6, 1.2) == pytest.approx((0.5e-6, 2.9e-6), abs=1e-12)


def test_whole_cycles_needs_two_rising_edges():
    t = np.linspace(0, 4e-6, 40001)
    above = logic_wave(t, [0.5e-6, 1.7e-6], [0.6e-6, 1.8e-6])
    with pytest.raises(ValueError, match="rises 1 times"):
        whole_cycles(t, above, 1e-6, 4e-6, 1.2)
    with pytest.raises(ValueError, match="rises 0 times"):
        whole_cycles(t, np.full_like(t, 1.2), 0, 4e-6, 1.2)
    with pytest.raises(ValueError, match="rises 0 times"):
        whole_cycles(t, np.full_like(t, 1e-6), 0, 4e-6, 1.2)


def test_whole_cycles_span_outside_data():
    t = np.linspace(0, 4e-6, 40001)
    above = logic_wave(t, [0.5e-6, 1.7e-6], [0.6e-6, 1.8e-6])
    with pytest.raises(ValueError):
        whole_cycles(t, above, 1e-6, 5e-6, 1.2)
    with pytest.raises(ValueError):
        whole_cycles(t, above, 3e-6, 1e-6, 1.2)


def regulating_rail(vdd=1.2, load=50e-6, c_out=200e-12, v_low=2.98, v_high=3.02, pumped=61e-6,
                    ratio=3.0, cycles=4, v_start=3.0):
    """A rail held between two thresholds by a pump that delivers `pumped` while ABOVE is low.

    The supply gives `ratio` times the pumped charge, so over whole cycles the efficiency is
    mean(VHV) / (ratio * VDD) and the mean is halfway between the thresholds.
    """
    rise = c_out * (v_high - v_low) / (pumped - load)
    droop = c_out * (v_high - v_low) / load
    period = rise + droop
    start = c_out * (v_high - v_start) / (pumped - load)
    t = np.linspace(0, start + cycles * period, 200001)
    phase = (t - start) % period
    pumping = (phase >= droop) | (t < start)
    vhv = np.where(t < start, v_start + (pumped - load) * t / c_out,
                   np.where(pumping, v_low + (pumped - load) * (phase - droop) / c_out,
                            v_high - load * phase / c_out))
    rises = start + period * np.arange(cycles + 1)
    above = logic_wave(t, rises, rises + droop, supply=vdd, edge=1e-9)
    i_supply = np.where(pumping, ratio * pumped, 0.0)
    return t, vhv, above, vhv * load, vdd * i_supply, rises


def test_whole_cycle_efficiency_and_mean_known():
    t, vhv, above, p_out, p_in, rises = regulating_rail()
    first, last = whole_cycles(t, above, 0.1e-6, t[-1], 1.2)
    assert (first, last) == pytest.approx((rises[0], rises[-2]), abs=1e-10)
    assert window_mean(t, vhv, first, last) == pytest.approx(3.000, abs=2e-4)
    assert efficiency_percent(t, p_out, p_in, first, last) == pytest.approx(100 * 3.0 / 3.6, rel=1e-3)


def test_whole_cycle_efficiency_scales_with_ratio():
    t, vhv, above, p_out, p_in, _ = regulating_rail(ratio=6.0, vdd=1.1)
    first, last = whole_cycles(t, above, 0.1e-6, t[-1], 1.1)
    assert efficiency_percent(t, p_out, p_in, first, last) == pytest.approx(100 * 3.0 / 6.6, rel=1e-3)


def test_part_cycle_window_misreads_efficiency():
    # a 0.5 us window that ends with the droop counts the rail's stored energy as output
    t, vhv, above, p_out, p_in, rises = regulating_rail()
    droop = 200e-12 * 0.04 / 50e-6
    end = rises[-2] + droop
    assert efficiency_percent(t, p_out, p_in, end - 0.5e-6, end) > 95.0


# logic_edges and largest_shift

def test_logic_edges_rise_and_fall_interpolated():
    t = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    v = np.array([0, 0, 1.2, 1.2, 0, 0])
    assert logic_edges(t, v, 0.6) == pytest.approx([1.5e-9, 3.5e-9])


def test_logic_edges_level_moves_the_crossing():
    t = np.array([0, 1, 2]) * 1e-9
    v = np.array([0, 1.2, 1.2])
    assert logic_edges(t, v, 0.3) == pytest.approx([0.25e-9])


def test_logic_edges_garbled():
    with pytest.raises(ValueError):
        logic_edges([0, 1e-9], [0, np.nan], 0.6)
    with pytest.raises(ValueError):
        logic_edges([0, 1e-9, 2e-9], [0, 1.2], 0.6)


def test_largest_shift_known_and_both_orders():
    early = np.array([1.0, 2.0, 3.0]) * 1e-9
    late = np.array([1.05, 2.25, 3.1]) * 1e-9
    assert largest_shift(early, late) == pytest.approx(0.25e-9)
    assert largest_shift(late, early) == pytest.approx(0.25e-9)


def test_largest_shift_unequal_edges():
    with pytest.raises(ValueError, match="2 edges in one run against 3"):
        largest_shift([1e-9, 2e-9], [1e-9, 2e-9, 3e-9])
    with pytest.raises(ValueError):
        largest_shift([], [])
