"""Figures from ngspice waveform files written by wrdata."""

from pathlib import Path

import numpy as np


def read_waves(path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by header name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty waveform file")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name in header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in data")
    waves = {name: data[:, column] for column, name in enumerate(names)}
    if "time" in waves and np.any(np.diff(waves["time"]) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return waves


def column(waves: dict[str, np.ndarray], name: str) -> np.ndarray:
    if name not in waves:
        raise ValueError(f"no column '{name}' (have {sorted(waves)})")
    return waves[name]


def _signal(t, y) -> tuple[np.ndarray, np.ndarray]:
    """Time and one signal as float arrays, refused unless 1-D, of equal length and finite."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("time and signal must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite sample")
    return t, y


def _window(t, y, t0, t1) -> tuple[np.ndarray, np.ndarray]:
    """Samples of y inside [t0, t1], with the two ends interpolated."""
    t, y = _signal(t, y)
    if not t0 < t1:
        raise ValueError(f"empty window {t0} to {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0} to {t1} lies outside the data {t[0]} to {t[-1]}")

    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tw, yw


def _integral(t, y) -> float:
    return float(np.sum(np.diff(t) * (y[1:] + y[:-1]) / 2))


def window_mean(t, y, t0, t1) -> float:
    tw, yw = _window(t, y, t0, t1)
    return _integral(tw, yw) / (t1 - t0)


def peak_to_peak(t, y, t0, t1) -> float:
    _, yw = _window(t, y, t0, t1)
    return float(yw.max() - yw.min())


def settle_time(t, y, t_edge, window=1e-6, tolerance=0.02, final=5e-6) -> float:
    """Seconds from t_edge until the trailing running mean of y over `window` stays
    within `tolerance` (relative) of the mean of the last `final` seconds."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    t_end = t[-1]
    if not t[0] <= t_edge < t_end - final:
        raise ValueError(f"edge at {t_edge} leaves no {final} s final window in the data")
    target = window_mean(t, y, t_end - final, t_end)
    if target == 0:
        raise ValueError("final mean is zero, relative tolerance undefined")

    # running mean from the cumulative integral
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    times = t[(t >= max(t_edge, t[0] + window))]
    running = (np.interp(times, t, area) - np.interp(times - window, t, area)) / window
    error = np.abs(running - target) - tolerance * abs(target)

    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return float(times[0] - t_edge)
    last = outside[-1]
    if last == len(times) - 1:
        raise ValueError("signal has not settled by the end of the data")

    # interpolate the final entry into the band
    fraction = error[last] / (error[last] - error[last + 1])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - t_edge)


def rising_edges(t, logic, supply) -> np.ndarray:
    """Times at which a logic-level waveform rises through half of `supply`.

    An edge counts once the signal has been below 30 % of the supply since the previous edge and
    then passes 70 %, so a glitch that stays inside that band is no edge.
    """
    t, y = _signal(t, logic)
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if not (np.isfinite(supply) and supply > 0):
        raise ValueError(f"logic supply {supply} V is not a positive level")
    low, middle, high = 0.3 * supply, 0.5 * supply, 0.7 * supply

    edges = []
    armed = False
    for k in range(len(y)):
        if y[k] < low:
            armed = True
        elif y[k] > high and armed:
            # last crossing of the middle level on the way up
            j = k
            while y[j - 1] >= middle:
                j -= 1
            fraction = (middle - y[j - 1]) / (y[j] - y[j - 1])
            edges.append(t[j - 1] + fraction * (t[j] - t[j - 1]))
            armed = False
    return np.array(edges)


def whole_cycles(t, above, t0, t1, supply) -> tuple[float, float]:
    """First and last rising edge of the regulation comparator's output inside [t0, t1].

    Between two rising edges of ABOVE the rail is at the same level at both ends, so a mean or an
    efficiency over that window counts no energy that the rail capacitance stores or gives back.
    """
    t = np.asarray(t, dtype=float)
    if not t0 < t1:
        raise ValueError(f"empty span {t0} to {t1}")
    if len(t) < 2 or t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"span {t0} to {t1} lies outside the data")
    edges = rising_edges(t, above, supply)
    inside = edges[(edges >= t0) & (edges <= t1)]
    if len(inside) < 2:
        raise ValueError(f"ABOVE rises {len(inside)} times between {t0:.4g} and {t1:.4g} s, "
                         "and a whole regulation cycle needs two rising edges")
    return float(inside[0]), float(inside[-1])


def logic_edges(t, v, level) -> np.ndarray:
    """Times at which v crosses level in either direction, interpolated between points."""
    t, v = _signal(t, v)
    if not np.isfinite(level):
        raise ValueError(f"level {level} is not finite")
    d = v - level
    k = np.nonzero(np.signbit(d[:-1]) != np.signbit(d[1:]))[0]
    return t[k] - d[k] * (t[k + 1] - t[k]) / (d[k + 1] - d[k])


def largest_shift(first, second) -> float:
    """Largest time between matching edges of two runs, which must have the same number of edges."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if len(first) == 0 or len(first) != len(second):
        raise ValueError(f"{len(first)} edges in one run against {len(second)} in the other")
    return float(np.max(np.abs(first - second)))


def efficiency_percent(t, p_out, p_in, t0, t1) -> float:
    power_in = window_mean(t, p_in, t0, t1)
    if power_in <= 0:
        raise ValueError(f"mean input power {power_in} W is not positive")
    return 100.0 * window_mean(t, p_out, t0, t1) / power_in


def forward_bias(waves, pairs, t0, t1) -> tuple[float, tuple[str, str]]:
    """Largest V(anode) - V(cathode) over [t0, t1] over every (anode, cathode) pair."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no junctions given")
    t = column(waves, "time")
    worst_value, worst_pair = -np.inf, None
    for anode, cathode in pairs:
        difference = column(waves, anode) - column(waves, cathode)
        _, window = _window(t, difference, t0, t1)
        value = float(window.max())
        if value > worst_value:
            worst_value, worst_pair = value, (anode, cathode)
    return worst_value, worst_pair


def shoot_through(t, i_supply, i_out, strokes) -> list[float]:
    """Supply charge in each stroke window that did not reach the output, in coulombs."""
    charges = []
    for t0, t1 in strokes:
        drawn = _integral(*_window(t, i_supply, t0, t1))
        delivered = _integral(*_window(t, i_out, t0, t1))
        charges.append(drawn - max(delivered, 0.0))
    return charges


def crossing_levels(t, va, vb, t0, t1) -> list[float]:
    """Voltage at each crossing of va and vb in [t0, t1], in time order."""
    tw, aw = _window(t, va, t0, t1)
    _, bw = _window(t, vb, t0, t1)
    difference = aw - bw

    levels = []
    nonzero = np.nonzero(difference)[0]
    for j, k in zip(nonzero[:-1], nonzero[1:]):
        if np.sign(difference[j]) == np.sign(difference[k]):
            continue
        if k == j + 1:
            fraction = difference[j] / (difference[j] - difference[k])
            levels.append(float(aw[j] + fraction * (aw[k] - aw[j])))
        else:
            levels.append(float(aw[j + 1]))
    return levels


MIN_BURST_RATIO = 3.0


def burst_charge(t, i_supply, v_out, c_out, burst, idle) -> tuple[float, float, float]:
    """Ratio of input to output charge in a burst, with the quiescent and rail currents of the idle span after it.

    Idle, the supply gives the quiescent current and the rail droops by the current drawn from it.
    Both are taken out of the burst's window, so the window may hold some idle time on either side.
    """
    (b0, b1), (i0, i1) = burst, idle
    if not b1 <= i0:
        raise ValueError("the idle span must follow the burst")
    i_quiescent = window_mean(t, i_supply, i0, i1)

    tw, vw = _window(t, v_out, i0, i1)
    slope = np.polyfit(tw - tw[0], vw, 1)[0]
    i_out = -c_out * slope
    if i_out <= 0:
        raise ValueError("the rail does not droop while idle, so no current is drawn from it")

    tb, ib = _window(t, i_supply, b0, b1)
    q_in = _integral(tb, ib) - i_quiescent * (b1 - b0)
    v_start, v_end = np.interp([b0, b1], t, v_out)
    q_out = c_out * (v_end - v_start) + i_out * (b1 - b0)
    if q_out <= 0 or q_in <= 0:
        raise ValueError("no burst: the pump moved no charge onto the rail")
    return q_in / q_out, i_quiescent, i_out


def regulated_supply_current(t, i_supply, v_out, c_out, burst, idle) -> float:
    """Long-run supply current of a pump that regulates by bursts, from one burst and one idle span.

    Over a whole regulation cycle the pump must replace what the rail loses while idle, so the mean
    is i_quiescent + ratio * i_out. Two doublers in series draw at least three times the charge
    they deliver, so a burst under that ratio is still fed from charge stored in the pump, and an
    estimate from it would read low.
    """
    ratio, i_quiescent, i_out = burst_charge(t, i_supply, v_out, c_out, burst, idle)
    if ratio < MIN_BURST_RATIO:
        raise ValueError(f"burst ratio of input to output charge {ratio:.2f} is under {MIN_BURST_RATIO:g}, "
                         "so the burst is fed from charge stored in the pump and cannot be sustained")
    return i_quiescent + ratio * i_out
