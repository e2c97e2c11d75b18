"""Closed-loop lock of the whole transistor DLL, after the block runs that set its loop gain."""

import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from whitap import model, spacing
from whitap.lockpoint import Session
from whitap.sim import ROOT, SimulationFailed, falling_edges, read_table, rising_edges, run_deck

PERIOD_S = 2.5e-9
# The line's bias settles from its operating point over the first 15 ns or so, as the first edges
# start to draw current, so arm is released once that is over.
RELEASE_S = 20e-9
SETTLED_CYCLES = 20
LOCK_BAND_S = 10e-12
START_TARGET_S = -330e-12
# The PFD arms on the first rising edge of phase 17 after arm rises, so the first compared pair
# after the release is not pumped.
ARMING_CYCLES = 1

# settle test
# A 10 ps peak-to-peak wander with a period of 50 to about 165 ns fails it at every phase. A
# slower one looks flat near its turning points over one window, and only a settled stretch of
# about 100 ns would show it, which the run budget does not allow.
DRIFT_LIMIT = 0.05e-12 / 1e-9
BOW_LIMIT_S = 1e-12
HELD_MIN_S = 50e-9
STEP_CYCLES = 2
CAP_MARGIN_S = 30e-9
RUN_MAX_S = 245e-9
WITHHELD = ("lock_ns", "held_ns", "spe_ps", "wander_ps")

# At 50 steps a cycle the simulator adds 2 to 5 ps of error each cycle, which the loop integrates
# into a wander of 8 to 14 ps, so the whole run is made at 200 steps a cycle.
STEP_S = 12.5e-12

TAPS = 32
PD_RUN_S = 200e-9
PD_AVERAGE_S = 50e-9
PD_SETTLED_A = 0.05e-6


def line_delays(time_s, start, stop, level):
    """The 8-cell delay for each edge pair, paired by count from the start of the run."""
    first, last = rising_edges(time_s, start, level), rising_edges(time_s, stop, level)
    count = min(len(first), len(last))
    if count < 2:
        raise SimulationFailed("the line passed fewer than two edges")
    return first[:count], last[:count] - first[:count]


# settle test

def drift(edge_s, error_s):
    """Slope of a straight-line fit of the error against time, in s per s."""
    return float(np.polyfit(np.asarray(edge_s) - edge_s[0], error_s, 1)[0])


def bow_s(edge_s, error_s):
    """Largest distance of the two-cycle means from the fitted line.

    Means of consecutive pairs take out a steady period-2 pattern, so what is left is the curve of
    a slow wander that the straight line does not follow.
    """
    edge_s, error_s = np.asarray(edge_s), np.asarray(error_s)
    line = np.polyval(np.polyfit(edge_s - edge_s[0], error_s, 1), edge_s - edge_s[0])
    residual = error_s - line
    pairs = residual[len(residual) % 2:].reshape(-1, 2).mean(axis=1)
    return float(np.max(np.abs(pairs)))


def window_settled(edge_s, error_s):
    """One window of SETTLED_CYCLES compares: no drift and no bow."""
    if len(error_s) != SETTLED_CYCLES:
        raise ValueError(f"a settle window holds {SETTLED_CYCLES} compares, got {len(error_s)}")
    return abs(drift(edge_s, error_s)) < DRIFT_LIMIT and bow_s(edge_s, error_s) < BOW_LIMIT_S


def settled_from(edge_s, error_s):
    """Index of the first compare of the settled stretch that ends the sequence, or None.

    The stretch is the longest run of windows, each of SETTLED_CYCLES compares and each one
    compare later than the one before, that all pass window_settled and of which the last ends on
    the last compare.
    """
    start = None
    for first in range(len(error_s) - SETTLED_CYCLES, -1, -1):
        window = slice(first, first + SETTLED_CYCLES)
        if not window_settled(edge_s[window], error_s[window]):
            break
        start = first
    return start


def held_s(edge_s, error_s, end_s):
    """Settled time at the end of a run: from the first compare of the settled stretch to end_s.

    Only time inside the stretch counts, so a run whose last window fails holds for 0 s.
    """
    start = settled_from(edge_s, error_s)
    return 0.0 if start is None else float(end_s - edge_s[start])


# start point and run length

def stimulus(vdd):
    return (f"vdd vdd 0 {vdd}\n"
            f"vclk clk_src 0 pulse(0 {vdd} 0 60p 60p {PERIOD_S / 2 - 60e-12:.4g} {PERIOD_S:.4g})\n"
            "rclk clk_src clk_pin 50\n"
            "cpad clk_pin 0 50f\n")


def start_control(params, band):
    """Control, target error and predicted lock time of the start the bench runs from.

    The line is preset where the kept band sits the target error from lock, rather than at
    vdd/2, so every corner starts about 330 ps away, clear of the 250 ps that the start error must
    reach, and no further, because the slow corner needs most of its run to settle. Of the two sides the one with
    the shorter lock in the model is taken; the fast side lies high in the window, where the
    delay gain is a third of that at lock. A band that reaches neither side fails the bench.
    """
    starts = []
    for target in (START_TARGET_S, -START_TARGET_S):
        try:
            start_v = model.control_for_delay(params, band, PERIOD_S + target)
        except ValueError:
            continue
        errors = model_errors(params, band, start_v)
        starts.append((model.lock_time_s(errors, PERIOD_S), start_v, target))
    if not starts:
        raise SimulationFailed(f"band {band} cannot start {abs(START_TARGET_S) * 1e12:.0f} ps from lock on either side")
    predicted, start_v, target = min(starts)
    return start_v, target, predicted


def model_errors(params, band, start_v):
    return model.step_response(params, band, int(RUN_MAX_S / PERIOD_S), PERIOD_S, start_vctrl_v=start_v,
                               idle_cycles=ARMING_CYCLES)


def done_s(edge_s, error_s):
    """First compare time at which the settled stretch has lasted HELD_MIN_S, or inf."""
    for last in range(SETTLED_CYCLES, len(error_s) + 1):
        if held_s(edge_s[:last], error_s[:last], edge_s[last - 1]) >= HELD_MIN_S:
            return float(edge_s[last - 1])
    return np.inf


def run_plan(params, band, start_v, predicted_s):
    """First stop and cap of the transistor run, from the model's step response.

    The first stop is the model's lock plus one settle window, the earliest a loop that locks as
    the model does could pass. The cap gives the transistors CAP_MARGIN_S past the time the
    model itself passes the settle test, within RUN_MAX_S.
    """
    errors = model_errors(params, band, start_v)
    edges = RELEASE_S + PERIOD_S * (np.arange(len(errors)) + 1 + ARMING_CYCLES)
    model_done = done_s(edges, errors)
    cap = min(model_done + CAP_MARGIN_S, RUN_MAX_S)
    first = RELEASE_S + predicted_s + (SETTLED_CYCLES + 1) * PERIOD_S if np.isfinite(predicted_s) else cap
    return min(first, cap), cap, model_done


# deck

PHASES = [f"v(xcore.xmatrix.ph{k})" for k in range(33)]
MUX_TAPS = [f"v(xcore.mtap{k})" for k in range(TAPS)]
SAVED = ["v(xcore.vctrl)", "v(xcore.p0a)", "v(xcore.p32a)", *PHASES, "i(vdd)", "v(xcore.up)", "v(xcore.dn)",
         *MUX_TAPS]
VCTRL, P0A, P32A, PH0, SUPPLY, UP, DN, TAP0 = 0, 1, 2, 3, 36, 37, 38, 39
COLUMNS = len(SAVED)


def core(vdd, pins):
    """dll_core with its inputs named in pins and every other input at 0."""
    order = ("clk_ref clk_out band0 band1 preset acq arm pd bypass trim_e0 trim_e1 trim_l0 trim_l1 "
             "sel0 sel1 sel2 sel3 sel4 spc_rst spc_strobe spc_swap lead lag slow spc_out ph0_alive vdd vss").split()
    outputs = {"clk_out", "lead", "lag", "slow", "spc_out", "ph0_alive", "vdd"}
    nodes = [pins.get(name, name if name in outputs else "0") for name in order]
    return f"""
.include "{ROOT / 'circuits/matrix.spice'}"
.include "{ROOT / 'circuits/dll_core.spice'}"
xcore {" ".join(nodes)} dll_core
cload clk_out 0 100f
"""


def loop_deck(vdd, band, start_v):
    # The spacing comparator is held in reset, as the logic holds it outside calibration.
    return (stimulus(vdd)
            + core(vdd, {"clk_ref": "clk_pin", "band0": "band0", "band1": "band1", "arm": "arm", "spc_rst": "vdd"})
            + f"vband0 band0 0 {vdd * (band & 1)}\n"
            f"vband1 band1 0 {vdd * (band >> 1)}\n"
            f"varm arm 0 pwl(0 0 {RELEASE_S:.4g} 0 {RELEASE_S + 100e-12:.4g} {vdd})\n"
            f".ic v(xcore.vctrl)={start_v:.4f}\n")


def power_down_deck(vdd):
    """pd and preset asserted as in RESET, clk_ref held low, every other code 0."""
    return (f"vdd vdd 0 {vdd}\n"
            "vclk clk_src 0 0\n"
            "rclk clk_src clk_pin 50\n"
            "cpad clk_pin 0 50f\n"
            f"vreset reset 0 {vdd}\n"
            + core(vdd, {"clk_ref": "clk_pin", "preset": "reset", "pd": "reset"})
            + ".control\n"
            "set num_threads=1\n"
            "option klu\n"
            f"tran 1n {PD_RUN_S:.4g}\n"
            "wrdata power_down.txt i(vdd)\n"
            ".endc\n")


def transistor_count(paths):
    """Flattened count of kit MOS devices under dll_core."""
    subckts, current = {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
        for line in text.splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                # ngspice keeps the first definition of a name and ignores the rest
                current = None if words[1].lower() in subckts else subckts.setdefault(words[1].lower(), [])
            elif head.startswith(".ends"):
                current = None
            elif current is not None and head.startswith("x"):
                names = [word.lower() for word in words[1:] if "=" not in word]
                if names:
                    current.append(names[-1])

    def count(name):
        if name.startswith("sg13_lv_"):
            return 1
        return sum(count(child) for child in subckts.get(name, []))

    return count("dll_core")


# phase error and lock

def paired_errors(time_s, ph0, ph32, level):
    """Each phase 32 edge against the phase 0 edge of the next cycle, stamped at that phase 0 edge."""
    first = rising_edges(time_s, ph0, level)
    last = rising_edges(time_s, ph32, level)
    count = min(len(last), len(first) - 1)
    if count < 1:
        return np.array([]), np.array([])
    return first[1:count + 1], last[:count] - first[1:count + 1]


def phase_errors(time_s, waves, vdd):
    """Phase 32 of each cycle against phase 0 of the next, on the line's own nodes."""
    edge_s, error_s = paired_errors(time_s, waves[:, PH0], waves[:, PH0 + 32], vdd / 2)
    if len(error_s) < SETTLED_CYCLES + 2:
        raise SimulationFailed(f"loop: only {len(error_s)} compared edges")
    return edge_s, error_s


def compared(edge_s, error_s):
    """The compares after the release, the first of them unpumped."""
    after = edge_s > RELEASE_S + PERIOD_S
    return edge_s[after], error_s[after]


def lock_figures(edge_s, error_s, end_s):
    """Start error, settle figures, lock and held time.

    lock_ns is the time from the release until the error stays within LOCK_BAND_S of the mean of
    the last SETTLED_CYCLES compares, and held_ns the time from there to the end of the run.
    settled_ns is the settled time of held_s, from the first compare of the settled stretch that
    ends the run to the end of the run, and settled is 1 when it reaches HELD_MIN_S.
    """
    edge_s, error_s = compared(edge_s, error_s)
    if len(error_s) < SETTLED_CYCLES:
        raise SimulationFailed(f"loop: only {len(error_s)} compares after the release")
    last = slice(-SETTLED_CYCLES, None)
    final = float(np.mean(error_s[last]))
    outside = np.flatnonzero(np.abs(error_s - final) > LOCK_BAND_S)
    locked_at = edge_s[outside[-1] + 1] if outside.size else edge_s[0]
    if outside.size and outside[-1] + 1 >= len(edge_s):
        locked_at = end_s
    held = held_s(edge_s, error_s, end_s)
    return {
        "start_error_ps": abs(error_s[0]) * 1e12,
        "final_error_ps": final * 1e12,
        "spe_ps": abs(final) * 1e12,
        "wander_ps": float(np.ptp(error_s[last])) * 1e12,
        "drift_ps_per_ns": drift(edge_s[last], error_s[last]) * 1e12 / 1e9,
        "bow_ps": bow_s(edge_s[last], error_s[last]) * 1e12,
        "lock_ns": (locked_at - RELEASE_S) * 1e9,
        "held_ns": (end_s - locked_at) * 1e9,
        "settled_ns": held * 1e9,
        "settled": int(held >= HELD_MIN_S),
    }


def withheld(figures):
    """The figures with those of WITHHELD taken out when the run has not settled."""
    if figures["settled"]:
        return dict(figures)
    return {name: value for name, value in figures.items() if name not in WITHHELD}


# static error by parts

def tap_skew(time_s, waves, vdd, begin_s):
    """Delay from phase 32 to its PFD buffer less that from phase 0 to its own, from begin_s on."""
    level = vdd / 2
    paths = []
    for node, buffered in ((PH0, P0A), (PH0 + 32, P32A)):
        start, end = rising_edges(time_s, waves[:, node], level), rising_edges(time_s, waves[:, buffered], level)
        start = start[start >= begin_s]
        later = np.searchsorted(end, start)
        keep = later < len(end)
        if not keep.any():
            raise SimulationFailed("no buffered edge follows the settled phase edges")
        paths.append(np.mean(end[later[keep]] - start[keep]))
    return paths[1] - paths[0]


def nearest_offsets(time_s, reference, wave, level, begin_s):
    """Each rising edge of wave from begin_s on, less the nearest rising edge of reference."""
    edges = rising_edges(time_s, wave, level)
    edges = edges[edges >= begin_s]
    references = rising_edges(time_s, reference, level)
    if not (edges.size and references.size):
        raise SimulationFailed("no edge to pair at the PFD's clock pins over the settled cycles")
    return edges - references[np.argmin(np.abs(edges[:, None] - references[None, :]), axis=1)]


def pulse_widths(time_s, wave, level, begin_s):
    """Width at level of every pulse that rises at or after begin_s and falls before the end."""
    rises, falls = rising_edges(time_s, wave, level), falling_edges(time_s, wave, level)
    rises = rises[rises >= begin_s]
    after = np.searchsorted(falls, rises)
    keep = after < len(falls)
    return falls[after[keep]] - rises[keep]


def static_parts(time_s, waves, vdd, begin_s, error_s, filter_f, pump_a):
    """The settled error split into the parts that each stage of the loop adds.

    From begin_s on: the tap skew ahead of the PFD's clock pins, the PFD's own offset (pin error
    less the width of up over dn), the pump's offset in the loop (the width difference less the
    part that still charges the filter) and the net charge per cycle into the filter, as the
    pulse width it takes. What remains is the rest.
    """
    level = vdd / 2
    skew = tap_skew(time_s, waves, vdd, begin_s)
    pin_error = float(np.mean(nearest_offsets(time_s, waves[:, P0A], waves[:, P32A], level, begin_s)))
    up = pulse_widths(time_s, waves[:, UP], level, begin_s)
    dn = pulse_widths(time_s, waves[:, DN], level, begin_s)
    if not (up.size and dn.size):
        raise SimulationFailed("the PFD gave no whole up and dn pulse over the settled cycles")
    width = float(np.mean(up) - np.mean(dn))

    # vctrl at the same point of every cycle, so its ripple drops out of the slope
    ph0 = rising_edges(time_s, waves[:, PH0], level)
    ph0 = ph0[ph0 >= begin_s]
    vctrl = np.interp(ph0, time_s, waves[:, VCTRL])
    filter_s = filter_f * np.polyfit(ph0 - ph0[0], vctrl, 1)[0] * PERIOD_S / pump_a

    final = float(np.mean(error_s))
    parts = {"spe_tap_skew_ps": -skew, "spe_pfd_ps": pin_error - width, "spe_pump_ps": width - filter_s,
             "spe_filter_ps": filter_s}
    parts = {name: value * 1e12 for name, value in parts.items()}
    parts["spe_rest_ps"] = final * 1e12 - sum(parts.values())
    parts.update(pfd_pin_error_ps=pin_error * 1e12, up_width_ps=float(np.mean(up)) * 1e12,
                 dn_width_ps=float(np.mean(dn)) * 1e12)
    return parts


# output steps

def output_steps(time_s, waves, vdd, begin_s, first=PH0, edges=rising_edges):
    """Spacing of 32 phases with the wrap step, each edge averaged over the cycles from begin_s on.

    By default these are line phases 0 to 31, the phases the mux taps pass on, at their rising
    edges. Edge 32 is phase 0 one cycle later, so the steps add to the reference period and the
    static error sits whole in the wrap step from phase 31 to the next phase 0. With first=TAP0 and
    falling edges the same is read on the mux taps themselves, which invert and which the select
    tree loads by its present state.
    """
    level = vdd / 2
    starts = edges(time_s, waves[:, first], level)
    starts = starts[starts >= begin_s]
    if len(starts) < 3:
        raise SimulationFailed(f"column {first} has under three edges in the settled cycles")
    cycles = starts[:-1]
    offsets = np.zeros((len(cycles), TAPS + 1))
    for k in range(TAPS):
        found = edges(time_s, waves[:, first + k], level)
        if not found.size:
            raise SimulationFailed(f"phase {k} (column {first + k}) has no edge")
        nominal = cycles + k * PERIOD_S / TAPS
        nearest = found[np.argmin(np.abs(found[None, :] - nominal[:, None]), axis=1)]
        if np.any(np.abs(nearest - nominal) > PERIOD_S / 4):
            raise SimulationFailed(f"phase {k} (column {first + k}) has no edge near its place in every settled cycle")
        offsets[:, k] = nearest - cycles
    offsets[:, TAPS] = starts[1:] - cycles
    return spacing.measure(offsets.mean(axis=0), PERIOD_S)


def untrimmed_spacing(time_s, waves, vdd):
    """Phases 0 to 32 of one late cycle, each edge the one nearest its nominal place."""
    level = vdd / 2
    start = rising_edges(time_s, waves[:, PH0], level)[-3]
    edges = []
    for k in range(33):
        rises = rising_edges(time_s, waves[:, PH0 + k], level)
        edges.append(rises[np.argmin(np.abs(rises - start - k * PERIOD_S / 32))])
    return spacing.measure(edges, PERIOD_S)


def duty_range(time_s, waves, vdd):
    """Lowest and highest duty at vdd/2 over phases 0 to 32, last cycles of the run."""
    duties = []
    for k in range(33):
        rises = rising_edges(time_s, waves[:, PH0 + k], vdd / 2)
        falls = falling_edges(time_s, waves[:, PH0 + k], vdd / 2)
        rises = rises[rises > time_s[-1] - SETTLED_CYCLES * PERIOD_S]
        shares = [(falls[(falls > a) & (falls < b)][0] - a) / (b - a) for a, b in zip(rises[:-1], rises[1:])
                  if np.any((falls > a) & (falls < b))]
        if not shares:
            raise SimulationFailed(f"phase {k} has no whole cycle at the end of the run")
        duties.append(100 * float(np.mean(shares)))
    return min(duties), max(duties)


def model_error_pct(params, band, start_v, edge_s, error_s):
    """Largest gap between the model's and the transistors' error over the step, in % of the step."""
    compared_error = error_s[edge_s > RELEASE_S + PERIOD_S]
    predicted = model.step_response(params, band, len(compared_error), PERIOD_S, start_vctrl_v=start_v,
                                    idle_cycles=ARMING_CYCLES)
    step = abs(compared_error[0])
    return 100 * float(np.max(np.abs(predicted[:len(compared_error)] - compared_error))) / step


def mean_supply_a(time_s, current_a, begin_s, end_s):
    inside = (time_s >= begin_s) & (time_s <= end_s)
    if np.count_nonzero(inside) < 2:
        raise SimulationFailed(f"no supply samples between {begin_s:.4g} and {end_s:.4g} s")
    return float(-np.trapezoid(current_a[inside], time_s[inside]) / (time_s[inside][-1] - time_s[inside][0]))


def power_down_current(time_s, current_a):
    """Supply current over the last PD_AVERAGE_S, and whether it had settled.

    It counts as settled when the two halves of that stretch agree within PD_SETTLED_A.
    """
    end = time_s[-1]
    half = PD_AVERAGE_S / 2
    early = mean_supply_a(time_s, current_a, end - PD_AVERAGE_S, end - half)
    late = mean_supply_a(time_s, current_a, end - half, end)
    return mean_supply_a(time_s, current_a, end - PD_AVERAGE_S, end), abs(late - early) < PD_SETTLED_A


# runs

def settle_run(session, vdd, first_s, cap_s):
    """Run to first_s, then on in steps of STEP_CYCLES until the run has settled or reaches cap_s.

    Only phases 0 and 32 are read between steps, which keeps each look at the run short.
    """
    stop = first_s
    while True:
        session.run_to(stop)
        time_s, waves = session.waves([f"v(xcore.xmatrix.ph{k})" for k in (0, 32)])
        edge_s, error_s = compared(*paired_errors(time_s, waves[:, 0], waves[:, 1], vdd / 2))
        if len(error_s) >= SETTLED_CYCLES and held_s(edge_s, error_s, session.time_s) >= HELD_MIN_S:
            return True
        if stop >= cap_s:
            return False
        stop = min(stop + STEP_CYCLES * PERIOD_S, cap_s)


def loop_figures(time_s, waves, vdd, params, band, start_v, pump_a, cap_s, report, pump_balance_s=None):
    """Lock, settle, static error by parts, output steps, power and duty from the loop's waves.

    A run that has not passed the settle test by its cap prints its figures without those of
    WITHHELD, so their rows fail.
    """
    edge_s, error_s = phase_errors(time_s, waves, vdd)
    run_s = time_s[-1]
    lock = lock_figures(edge_s, error_s, run_s)
    if not lock["settled"]:
        print(f"the loop did not pass the settle test by the cap of {cap_s * 1e9:.1f} ns, so "
              + ", ".join(WITHHELD) + " are withheld", flush=True)
    last_edges, last_errors = (values[-SETTLED_CYCLES:] for values in compared(edge_s, error_s))
    print("last compares (ps): " + " ".join(f"{value * 1e12:.2f}" for value in last_errors), flush=True)
    report(**withheld(lock))

    # half a period ahead of the first of the last compares, so each part sees those cycles alone
    begin_s = last_edges[0] - PERIOD_S / 2
    parts = static_parts(time_s, waves, vdd, begin_s, last_errors, params.filter_f, pump_a)
    report(**parts)
    if pump_balance_s is not None:
        report(pump_balance_ps=pump_balance_s * 1e12, pump_shift_ps=parts["spe_pump_ps"] - pump_balance_s * 1e12)

    steps = output_steps(time_s, waves, vdd, begin_s)
    taps = output_steps(time_s, waves, vdd, begin_s, TAP0, falling_edges)
    untrimmed = untrimmed_spacing(time_s, waves, vdd)
    duty_low, duty_high = duty_range(time_s, waves, vdd)
    report(out_dnl_lsb=steps.dnl_lsb, out_inl_lsb=steps.inl_lsb, out_dnl_worst_lsb=steps.dnl_worst,
           out_wrap_dnl_lsb=steps.dnl[-1], out_inl_worst_lsb=steps.inl_worst, tap_dnl_sel0_lsb=taps.dnl_lsb,
           tap_inl_sel0_lsb=taps.inl_lsb,
           model_error_pct=model_error_pct(params, band, start_v, edge_s, error_s),
           power_mw=mean_supply_a(time_s, waves[:, SUPPLY], begin_s, run_s) * vdd * 1e3,
           dnl_untrimmed_lsb=untrimmed.dnl_lsb, inl_untrimmed_lsb=untrimmed.inl_lsb,
           duty_min_pct=duty_low, duty_max_pct=duty_high)


def run(folder, vdd, params, record, pump_balance_s=None):
    """The whole transistor loop from the start control until it settles, with its figures and their parts.

    pump_balance_s, when a bench has measured it, is the PFD and pump's balance from ideal edges;
    it is printed beside the loop's own pump part.
    """
    figures = {}

    def report(**values):
        for name, value in values.items():
            print(f"{name} = {value:.6g}", flush=True)
        figures.update(values)

    band, lock_v = record["kept_band"], record["lock_vctrl_v"]
    start_v, target, predicted_s = start_control(params, band)
    first_s, cap_s, model_done = run_plan(params, band, start_v, predicted_s)
    up, dn = model.pump_currents_a(params, band, lock_v)
    pump_a = 0.5 * (up + dn)
    report(band=band, start_vctrl_v=start_v, start_target_ps=target * 1e12, model_lock_ns=predicted_s * 1e9,
           model_settled_ns=(model_done - RELEASE_S) * 1e9, first_stop_ns=first_s * 1e9, cap_ns=cap_s * 1e9,
           beta=model.beta(params, band, lock_v), pump_mismatch_pct=200 * (up - dn) / (up + dn),
           pump_model_ps=-model.pump_charge_c(params, band, 0.0, lock_v) / pump_a * 1e12)

    # The power-down deck runs beside the loop, so it adds nothing to the bench's wall time.
    background = ThreadPoolExecutor(max_workers=1)
    power_down = background.submit(run_deck, folder, "power_down", power_down_deck(vdd))

    started = time.monotonic()
    with Session(folder, "loop", loop_deck(vdd, band, start_v), SAVED, step_s=STEP_S) as session:
        settle_run(session, vdd, first_s, cap_s)
        time_s, waves = session.waves()
    wall_s = time.monotonic() - started
    if waves.shape[1] != COLUMNS:
        raise SimulationFailed(f"loop: {waves.shape[1]} saved vectors, expected {COLUMNS}")
    run_s = time_s[-1]
    report(run_ns=run_s * 1e9, loop_wall_s=wall_s, seconds_per_ns=wall_s / (run_s * 1e9))

    edge_s, error_s = phase_errors(time_s, waves, vdd)
    np.savetxt(Path(folder) / "lock.csv", np.column_stack([edge_s * 1e9, error_s * 1e12]), delimiter=",",
               header="time_ns,phase_error_ps", comments="")
    loop_figures(time_s, waves, vdd, params, band, start_v, pump_a, cap_s, report, pump_balance_s)
    report(transistors=transistor_count([os.environ["SIGNOFF_NETLIST"], ROOT / "circuits/matrix.spice",
                                         ROOT / "circuits/dll_core.spice"]))

    power_down.result()
    background.shutdown()
    pd_time_s, pd_current = read_table(Path(folder) / "power_down.txt", 1)
    current_a, steady = power_down_current(pd_time_s, pd_current[:, 0])
    if steady:
        report(pd_current_ua=current_a * 1e6)
    else:
        print(f"the power-down current had not settled after {PD_RUN_S * 1e9:.0f} ns "
              f"({current_a * 1e6:.4g} uA): pd_current_ua is not printed", flush=True)
    return figures
