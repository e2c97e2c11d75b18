"""Supply bench: jitter of the selected output for 20 mV peak-to-peak of 50 MHz ripple on vdd, in lock."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from whitap import decks, lockpoint, loop
from whitap.sim import SimulationFailed, core_seconds, report, rising_edges

PERIOD_S = 2.5e-9
RIPPLE_V = 20e-3
RIPPLE_HZ = 50e6
RIPPLE_CYCLES = 8
RIPPLE_PERIOD_S = RIPPLE_CYCLES * PERIOD_S
SELECT = 31
STEP_S = 50e-12

# run plan
# clk_out creeps by about 35 ps over the first 20 ns after the operating point, so the quiet
# stretch starts at 20 ns and the ripple only after it. Two ripple periods let the pump's answer
# to the ripple settle before the three that are measured.
QUIET_START_S = 20e-9
RIPPLE_START_S = QUIET_START_S + RIPPLE_PERIOD_S
SETTLE_PERIODS = 2
WINDOW_PERIODS = 3
MEASURE_START_S = RIPPLE_START_S + SETTLE_PERIODS * RIPPLE_PERIOD_S
END_S = MEASURE_START_S + WINDOW_PERIODS * RIPPLE_PERIOD_S + PERIOD_S

TAPS = 32
SAVED = ["v(clk_out)", "v(xcore.vctrl)", "v(xcore.vcn)", "v(xcore.vcp)", "v(vdd)", "v(xcore.up)", "v(xcore.dn)",
         *[f"v(xcore.mtap{k})" for k in range(TAPS)]]
CLK_OUT, VCTRL, VCN, VCP, SUPPLY, UP, DN, TAP0 = 0, 1, 2, 3, 4, 5, 6, 7


# jitter

def interval_errors(edges_s, first_reference_s, period_s=PERIOD_S):
    """Each edge less its ideal reference edge, first_reference_s + k period, paired by count.

    An edge pair further than a quarter period from one period apart means a lost or extra edge,
    which fails rather than shifting every later error by a period.
    """
    edges_s = np.asarray(edges_s, dtype=float)
    if edges_s.size < 2 or not np.all(np.isfinite(edges_s)):
        raise SimulationFailed(f"{edges_s.size} edges, or some not finite, to time against the reference")
    gaps = np.diff(edges_s)
    if np.any(np.abs(gaps - period_s) > period_s / 4):
        worst = gaps[np.argmax(np.abs(gaps - period_s))]
        raise SimulationFailed(f"an edge gap of {worst * 1e12:.0f} ps against a {period_s * 1e12:.0f} ps period")
    return edges_s - first_reference_s - period_s * np.arange(edges_s.size)


def window_errors(time_s, wave, level, begin_s, end_s, period_s=PERIOD_S, falling=False):
    """Time-interval errors of the rising (or falling) edges of wave over the cycles from begin_s to end_s.

    begin_s lies on the reference grid (a whole number of periods from the source's start). The
    window is moved by the edges' median place in the period, so that edges near a period
    boundary are neither lost nor counted twice.
    """
    edges = rising_edges(time_s, -np.asarray(wave) if falling else wave, -level if falling else level)
    near = edges[(edges >= begin_s - period_s) & (edges < end_s + period_s)]
    if not near.size:
        raise SimulationFailed(f"no edge between {begin_s * 1e9:.2f} and {end_s * 1e9:.2f} ns")
    shift = float(np.median(np.mod(near - begin_s, period_s))) - period_s / 2
    edges = edges[(edges >= begin_s + shift) & (edges < end_s + shift)]
    expected = int(round((end_s - begin_s) / period_s))
    if edges.size != expected:
        raise SimulationFailed(f"{edges.size} edges between {begin_s * 1e9:.2f} and {end_s * 1e9:.2f} ns, "
                               f"expected {expected}")
    return interval_errors(edges, begin_s, period_s)


def peak_to_peak(errors_s):
    errors_s = np.asarray(errors_s, dtype=float)
    if errors_s.size < 2 or not np.all(np.isfinite(errors_s)):
        raise SimulationFailed("fewer than two finite interval errors")
    return float(np.ptp(errors_s))


def repeat_error(errors_s, cycles=RIPPLE_CYCLES):
    """Largest change of an edge's error from one ripple period to the next over the window."""
    errors_s = np.asarray(errors_s, dtype=float)
    if errors_s.size < 2 * cycles:
        raise SimulationFailed(f"{errors_s.size} errors hold under two ripple periods of {cycles} cycles")
    return float(np.max(np.abs(errors_s[cycles:] - errors_s[:-cycles])))


def worst(figures):
    """Key and value of the largest figure."""
    if not figures:
        raise SimulationFailed("no figure to pick the worst from")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


# deck

def select_pins(code):
    """sel0 to sel4 as the logic drives them (Gray code), high pins on the IP's own vdd."""
    bits = code ^ (code >> 1)
    return {f"sel{bit}": "vdd" for bit in range(5) if bits >> bit & 1}


def supply_deck(vdd, band, vctrl, ripple_v, hold):
    """dll_core from the lock control, with the ripple on vdd from RIPPLE_START_S.

    The reference comes from its own clean source, so only the IP's vdd carries the ripple.
    Held, arm stays low and the pump never fires, so vctrl rests on the filter. Closed, arm is
    high from the start and the loop takes out the lock point's offset during the quiet stretch.
    """
    pins = {"clk_ref": "clk_pin", "band0": "band0", "band1": "band1", "spc_rst": "vdd", **select_pins(SELECT)}
    if not hold:
        pins["arm"] = "vdd"
    return (f"vdd vdd 0 sin({vdd} {ripple_v / 2:.6g} {RIPPLE_HZ:.6g} {RIPPLE_START_S:.6g})\n"
            + decks.clock(vdd, PERIOD_S)
            + loop.core(vdd, pins)
            + f"vband0 band0 0 {vdd * (band & 1)}\n"
            f"vband1 band1 0 {vdd * (band >> 1 & 1)}\n"
            f".ic v(xcore.vctrl)={vctrl:.5f}\n")


# figures

def tap_errors(time_s, waves, vdd, begin_s, end_s):
    """Errors of every mux input over the window, at their falling edges (the taps invert)."""
    return {k: window_errors(time_s, waves[:, TAP0 + k], vdd / 2, begin_s, end_s, falling=True) for k in range(TAPS)}


def figures(time_s, waves, vdd):
    quiet = window_errors(time_s, waves[:, CLK_OUT], vdd / 2, QUIET_START_S, RIPPLE_START_S)
    rippled = window_errors(time_s, waves[:, CLK_OUT], vdd / 2, MEASURE_START_S, END_S - PERIOD_S)
    taps = {k: peak_to_peak(errors) for k, errors in
            tap_errors(time_s, waves, vdd, MEASURE_START_S, END_S - PERIOD_S).items()}
    quiet_taps = {k: peak_to_peak(errors) for k, errors in
                  tap_errors(time_s, waves, vdd, QUIET_START_S, RIPPLE_START_S).items()}
    worst_tap, worst_tap_s = worst(taps)
    inside = (time_s >= MEASURE_START_S) & (time_s <= END_S - PERIOD_S)
    span = {name: float(np.ptp(waves[inside, column])) for name, column in
            (("supply", SUPPLY), ("vctrl", VCTRL), ("vcn", VCN), ("vcp", VCP))}
    return {
        "pj_ps": peak_to_peak(rippled) * 1e12,
        "pj_quiet_ps": peak_to_peak(quiet) * 1e12,
        "repeat_ps": repeat_error(rippled) * 1e12,
        "out_offset_ps": float(np.mean(rippled)) * 1e12,
        "tap_pj_worst_ps": worst_tap_s * 1e12,
        "tap_pj_worst_code": worst_tap,
        "tap_pj_selected_ps": taps[SELECT] * 1e12,
        "tap_pj_quiet_worst_ps": max(quiet_taps.values()) * 1e12,
        **{f"{name}_pp_mv": value * 1e3 for name, value in span.items()},
    }, rippled


# run

def run(folder, vdd, hold=False, step_s=STEP_S):
    started = time.monotonic()
    with lockpoint.LineSession(folder, "lock_point", vdd, PERIOD_S) as line:
        band = line.search_band()
        vctrl = line.lock_control(band)
        line_ns = line.simulated_s * 1e9
    report(band=band, lock_vctrl_v=vctrl, select=SELECT, hold=int(hold), step_ps=step_s * 1e12,
           lock_point_s=time.monotonic() - started, lock_point_ns=line_ns)

    deck = supply_deck(vdd, band, vctrl, RIPPLE_V, hold)
    begun = time.monotonic()
    with lockpoint.Session(folder, "supply", deck, SAVED, step_s=step_s) as session:
        session.run_to(0.1e-9)
        operating_s = time.monotonic() - begun
        session.run_to(END_S)
        time_s, waves = session.waves()
    run_s = time.monotonic() - begun - operating_s
    if waves.shape[1] != len(SAVED):
        raise SimulationFailed(f"supply: {waves.shape[1]} saved vectors, expected {len(SAVED)}")
    np.save(Path(folder) / "supply_waves.npy", np.column_stack([time_s, waves]))
    found, rippled = figures(time_s, waves, vdd)
    np.savetxt(Path(folder) / "clk_out_errors.csv",
               np.column_stack([MEASURE_START_S * 1e9 + PERIOD_S * 1e9 * np.arange(rippled.size), rippled * 1e12]),
               delimiter=",", header="reference_ns,error_ps", comments="")
    report(**found, run_ns=time_s[-1] * 1e9, operating_point_s=operating_s,
           seconds_per_ns=run_s / (time_s[-1] * 1e9 - 0.1), wall_s=time.monotonic() - started,
           core_minutes=core_seconds() / 60)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hold", action="store_true", help="hold vctrl on the filter with the pump disarmed")
    parser.add_argument("--step", type=float, default=STEP_S, help="time step in s")
    options = parser.parse_args()
    run(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), options.hold, options.step)


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError, OSError) as failure:
        sys.stderr.write(f"supply bench failed: {failure}\n")
        sys.exit(1)
