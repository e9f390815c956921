"""Figures of the whole-pump benches, read from the waveforms each deck writes."""

import os

import numpy as np

from moundpump import measure

T_ENABLE = 1e-6
T_RESET_RELEASE = 0.3e-6
# the start-up deck starts every node at 0 V, so forward bias counts once VDD and the always-on nodes have charged
T_SUPPLIES_SETTLED = 50e-9
# settling is judged against the mean of the last 5 us, which must all come after it
FINAL_WINDOW = 5e-6
C_LOAD = 200e-12
# the heavy deck turns its load on once the logic has set the boost latch, and counts cycles from then
T_HEAVY_LOAD_ON = 0.32e-6
# a disabled rail counts as empty under this level
V_EMPTY = 0.1
# the disabled deck starts from its operating point, and its first clock cycle is left out
T_OFF_SETTLED = 0.1e-6
# the reset deck watches READY for three clock periods after the pump is let run, and READY
# follows the RDY flop through the ready gate within nanoseconds
PERIODS_AFTER_RUN = 3
READY_FOLLOWS = 10e-9

# a no-load burst window opens before ABOVE falls and closes once the last stroke has settled
BURST_BEFORE = 0.1e-6
BURST_AFTER = 0.3e-6


def doubler_pairs(slice_index, stage):
    """Forward-bias pairs (anode, cathode) of one doubler stage: PMOS p+ over WELL, n+ under PWELL."""
    prefix = f"v(xpump.xs{slice_index}.xstage{stage}"
    a, b, well, pwell = (f"{prefix}.{node})" for node in ("a", "b", "well", "pwell"))
    stage_in, stage_out = (("v(xpump.vin)", "v(xpump.mid)") if stage == 1
                           else ("v(xpump.mid)", "v(vhv)"))
    pmos = [(a, well), (b, well), (stage_out, well)]
    nmos = [(pwell, a), (pwell, b), (pwell, stage_in), (pwell, well)]
    return pmos, nmos


def all_pairs():
    pmos = [("v(xpump.vin)", "v(vdd)"), ("v(xpump.vddsw)", "v(vdd)")]
    nmos = []
    for slice_index in range(4):
        for stage in (1, 2):
            p, n = doubler_pairs(slice_index, stage)
            pmos += p
            nmos += n
    return pmos, nmos


def corner_supply():
    if "SIGNOFF_VDD" not in os.environ:
        raise ValueError("SIGNOFF_VDD is not set, so the logic level of ABOVE is unknown")
    return float(os.environ["SIGNOFF_VDD"])


def regulation(waves, t0, t1, supply, falling=False):
    """Mean VHV and efficiency over the whole regulation cycles inside [t0, t1], ripple over all of it.

    A cycle runs from a rising edge of ABOVE to the next, or from a falling edge to the next where
    falling is set."""
    t = measure.column(waves, "time")
    vhv = measure.column(waves, "v(vhv)")
    above = measure.column(waves, "v(xpump.above)")
    first, last = measure.whole_cycles(t, supply - above if falling else above, t0, t1, supply)
    p_out = vhv * measure.column(waves, "i(vload_sense)")
    p_in = -measure.column(waves, "v(vdd)") * measure.column(waves, "i(vsupply)")
    return {
        "vhv_mean_v": measure.window_mean(t, vhv, first, last),
        "ripple_mv": 1e3 * measure.peak_to_peak(t, vhv, t0, t1),
        "efficiency_pct": measure.efficiency_percent(t, p_out, p_in, first, last),
    }


def forward(waves, t0, t1):
    pmos, nmos = all_pairs()
    vfwd, _ = measure.forward_bias(waves, pmos, t0, t1)
    vfwd_n, _ = measure.forward_bias(waves, nmos, t0, t1)
    return vfwd, vfwd_n


def sim(waves):
    t = waves["time"]
    figures = regulation(waves, t[-1] - 4e-6, t[-1], corner_supply())
    settle = measure.settle_time(t, waves["v(vhv)"], T_ENABLE, final=FINAL_WINDOW)
    if T_ENABLE + settle + FINAL_WINDOW > t[-1]:
        raise ValueError(f"VHV settles {1e6 * settle:.3g} us after enable, and the run ends "
                         f"{1e6 * (t[-1] - T_ENABLE - settle):.3g} us later, short of the "
                         f"{1e6 * FINAL_WINDOW:.3g} us final window")
    figures["t_settle_us"] = 1e6 * settle
    figures["vfwd_max_v"], figures["vfwd_n_max_v"] = forward(waves, T_SUPPLIES_SETTLED, t[-1])
    figures["ready_end_v"] = float(waves["v(ready)"][-1])
    return figures


def step(waves):
    t = waves["time"]
    t_step, t_release = 1e-6, 2.2e-6
    figures = {}
    # the first microsecond is the deck's own settling from its initial state, not the load step
    figures["vfwd_max_v"], figures["vfwd_n_max_v"] = forward(waves, t_step, t[-1])
    vhv = waves["v(vhv)"]
    before = measure.window_mean(t, vhv, t_step - 0.5e-6, t_step)
    inside = (t >= t_step) & (t <= t_release)
    figures["droop_mv"] = 1e3 * (before - float(np.min(vhv[inside])))
    return figures


def enable_edges(waves, supply):
    """Times at which EN falls, rises and falls again, in that order, through half the supply."""
    t = measure.column(waves, "time")
    en = measure.column(waves, "v(en)")
    edges = measure.logic_edges(t, en, supply / 2)
    if en[0] < supply / 2 or len(edges) != 3:
        raise ValueError(f"EN must start high and fall, rise and fall once each, "
                         f"but crosses half the supply {len(edges)} times")
    return tuple(float(edge) for edge in edges)


def disable(waves):
    """Forward bias while disabled and at the re-enable with the rail charged, and the time to empty.

    Both disabled spans count, the second until the end of the run, which must hold the rail
    under 0.1 V by then.
    """
    t = measure.column(waves, "time")
    vhv = measure.column(waves, "v(vhv)")
    t_disable, t_enable, t_empty_start = enable_edges(waves, corner_supply())
    after = t > t_empty_start
    empty = after & (vhv < V_EMPTY)
    if not np.any(empty):
        raise ValueError(f"VHV is still {float(np.min(vhv[after])):.3g} V at the end of the run, "
                         f"{1e6 * (t[-1] - t_empty_start):.3g} us after EN fell, and never under {V_EMPTY} V")
    t_empty = measure.logic_edges(t[after], vhv[after], V_EMPTY)[0]

    figures = {}
    first = forward(waves, t_disable, t_enable)
    second = forward(waves, t_empty_start, t[-1])
    figures["vfwd_disable_v"] = max(first[0], second[0])
    figures["vfwd_n_disable_v"] = max(first[1], second[1])
    figures["vfwd_reenable_v"], figures["vfwd_n_reenable_v"] = forward(waves, t_enable, t_empty_start)
    figures["vhv_reenable_v"] = float(np.interp(t_enable, t, vhv))
    figures["t_empty_us"] = 1e6 * (t_empty - t_empty_start)
    return figures


def ready(waves):
    """READY while the rail is still below 90 % of its set point, which must be low.

    The first 50 ns are left out, because every node of the deck starts at 0 V there and the
    supplies are still charging the decoupling. The run must hold three rising edges of CKG after
    the synchroniser's RUN rises, and READY_FOLLOWS after the third, since a flop that wakes high
    shows at one of those edges.
    """
    t = measure.column(waves, "time")
    supply = corner_supply()
    starts = measure.rising_edges(t, measure.column(waves, "v(xpump.xcontrol.run)"), supply)
    if not len(starts):
        raise ValueError("ready: RUN never rises, so the pump is never let run")
    clock = measure.rising_edges(t, measure.column(waves, "v(xpump.ckg)"), supply)
    after = clock[clock > starts[0]]
    if len(after) < PERIODS_AFTER_RUN or t[-1] < after[PERIODS_AFTER_RUN - 1] + READY_FOLLOWS:
        raise ValueError(f"ready: the run ends at {1e6 * t[-1]:.3g} us, before READY can follow the "
                         f"rising edge of CKG {PERIODS_AFTER_RUN} periods after RUN rises "
                         f"at {1e6 * starts[0]:.3g} us")

    settled = t > 50e-9
    below = settled & (measure.column(waves, "v(vhv)") < 0.9 * 3.0)
    if not np.any(below):
        raise ValueError("ready: the rail was never below 90 % of its set point")
    return {"ready_early_v": float(np.max(measure.column(waves, "v(ready)")[below]))}


def noload(waves):
    """Mean supply current over the whole regulation cycles from the first burst, and its estimate.

    The deck starts settled, with ABOVE high and the rail drooping towards its first burst. Cycles
    run from one falling edge of ABOVE to a later one: ABOVE falls while the rail droops slowly,
    so the rail stands within a millivolt at both ends, while it rises inside a stroke that lifts
    the rail by 15 mV within nanoseconds. The estimate reads the first burst's charge ratio and the
    idle droop after it, and refuses a ratio that two doublers in series cannot sustain.
    """
    t = measure.column(waves, "time")
    supply = -measure.column(waves, "i(vsupply)")
    vhv = measure.column(waves, "v(vhv)")
    above = measure.column(waves, "v(xpump.above)")
    logic = corner_supply()

    first, last = measure.whole_cycles(t, logic - above, T_RESET_RELEASE, t[-1], logic)
    rises = measure.rising_edges(t, above, logic)
    rises = rises[rises > first]
    falls = measure.rising_edges(t, logic - above, logic)
    second = falls[falls > first][0]
    if not len(rises) or rises[0] > second:
        raise ValueError("ABOVE does not rise between the first two bursts")

    burst = (first - BURST_BEFORE, rises[0] + BURST_AFTER)
    idle = (rises[0] + BURST_AFTER, second - BURST_BEFORE)
    ratio, _, _ = measure.burst_charge(t, supply, vhv, C_LOAD, burst, idle)
    estimate = measure.regulated_supply_current(t, supply, vhv, C_LOAD, burst, idle)
    direct = measure.window_mean(t, supply, first, last)
    shift = np.interp(last, t, vhv) - np.interp(first, t, vhv)
    return {"idd_ua": 1e6 * direct, "idd_direct_ua": 1e6 * direct, "idd_estimate_ua": 1e6 * estimate,
            "burst_ratio": ratio, "whole_cycles_us": 1e6 * (last - first), "cycle_rail_shift_mv": 1e3 * shift}


def off(waves):
    """Mean VDD current over the whole clock cycles after the first 0.1 us.

    The always-on clock gate draws a charge at every clock edge, so the window runs from one rising
    edge of the bench clock to a later one and counts each edge once.
    """
    t = measure.column(waves, "time")
    edges = measure.rising_edges(t, measure.column(waves, "v(clk)"), corner_supply())
    edges = edges[edges >= T_OFF_SETTLED]
    if len(edges) < 2:
        raise ValueError(f"the clock rises {len(edges)} times after {1e6 * T_OFF_SETTLED:g} us, "
                         "and a whole clock cycle needs two rising edges")
    current = -measure.window_mean(t, measure.column(waves, "i(vsupply)"), edges[0], edges[-1])
    return {"idd_na": 1e9 * current}


def heavy(waves):
    """Mean VHV over the whole regulation cycles from the first falling edge of ABOVE after the load comes on to the last.

    The rail stands at the same level at each fall of ABOVE, and the first fall opens the first stroke.
    A pump whose ABOVE has not fallen twice after the load came on has no whole cycle, so its rail is
    averaged over the run from the load's start instead.
    """
    t = measure.column(waves, "time")
    vhv = measure.column(waves, "v(vhv)")
    above = measure.column(waves, "v(xpump.above)")
    supply = corner_supply()
    falls = measure.rising_edges(t, supply - above, supply)
    if np.count_nonzero(falls >= T_HEAVY_LOAD_ON) < 2:
        return {"vhv_mean_v": measure.window_mean(t, vhv, T_HEAVY_LOAD_ON, t[-1])}
    first, last = measure.whole_cycles(t, supply - above, T_HEAVY_LOAD_ON, t[-1], supply)
    return {"vhv_mean_v": measure.window_mean(t, vhv, first, last)}


BENCHES = {"sim": sim, "step": step, "disable": disable, "ready": ready, "noload": noload, "off": off, "heavy": heavy}
