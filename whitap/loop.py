"""Closed-loop lock of the whole transistor DLL, after the block runs that set its loop gain."""

import os
import re
import time
from pathlib import Path

import numpy as np

from whitap import model, spacing
from whitap.sim import ROOT, SimulationFailed, falling_edges, read_table, rising_edges, run_deck

PERIOD_S = 2.5e-9
RELEASE_S = 10e-9
SETTLED_CYCLES = 20
LOCK_BAND_S = 10e-12
START_TARGET_S = -375e-12
HOLD_MARGIN_S = 64e-9
RUN_MAX_S = 200e-9
# The PFD arms on the first rising edge of phase 17 after arm rises, so the first compared
# pair after the release is not pumped.
ARMING_CYCLES = 1


def line_delays(time_s, start, stop, level):
    """The 8-cell delay for each edge pair, paired by count from the start of the run."""
    first, last = rising_edges(time_s, start, level), rising_edges(time_s, stop, level)
    count = min(len(first), len(last))
    if count < 2:
        raise SimulationFailed("the line passed fewer than two edges")
    return first[:count], last[:count] - first[:count]


# shared deck parts

def stimulus(vdd):
    return (f"vdd vdd 0 {vdd}\n"
            f"vclk clk_src 0 pulse(0 {vdd} 0 60p 60p {PERIOD_S / 2 - 60e-12:.4g} {PERIOD_S:.4g})\n"
            "rclk clk_src clk_pin 50\n"
            "cpad clk_pin 0 50f\n")


# start point

def start_control(params, band):
    """Control, target error and predicted lock time of the start the bench runs from.

    The line is preset where the kept band sits the target error from lock, rather than at
    vdd/2, so every corner starts between 300 and 450 ps away. Of the two sides the one with
    the shorter lock in the model is taken; the fast side lies high in the window, where the
    delay gain is a third of that at lock. A band that reaches neither side fails the bench.
    """
    starts = []
    for target in (START_TARGET_S, -START_TARGET_S):
        try:
            start_v = model.control_for_delay(params, band, PERIOD_S + target)
        except ValueError:
            continue
        errors = model.step_response(params, band, int(RUN_MAX_S / PERIOD_S), PERIOD_S, start_vctrl_v=start_v,
                                     idle_cycles=ARMING_CYCLES)
        starts.append((model.lock_time_s(errors, PERIOD_S), start_v, target))
    if not starts:
        raise SimulationFailed(f"band {band} cannot start {abs(START_TARGET_S) * 1e12:.0f} ps from lock on either side")
    predicted, start_v, target = min(starts)
    return start_v, target, predicted


def run_length_s(predicted_s):
    """The model's lock time plus the hold margin, within the cap.

    The margin is 70 ns rather than the 50 ns the hold needs, because the transistor loop at tt
    settles about 10 ns later than the model.
    """
    if not np.isfinite(predicted_s):
        return RUN_MAX_S
    return min(RELEASE_S + predicted_s + HOLD_MARGIN_S, RUN_MAX_S)


def loop_deck(vdd, band, start_v, run_s):
    core_ports = ("clk_pin clk_out band0 band1 0 0 arm 0 0 0 0 0 0 0 0 0 0 0 vdd 0 "
                  "lead lag slow spc_out ph0_alive vdd 0")
    phases = " ".join(f"v(xcore.xmatrix.ph{k})" for k in range(33))
    return f"""
.include "{ROOT / 'circuits/matrix.spice'}"
.include "{ROOT / 'circuits/dll_core.spice'}"
{stimulus(vdd)}
xcore {core_ports} dll_core
cload clk_out 0 100f
vband0 band0 0 {vdd * (band & 1)}
vband1 band1 0 {vdd * (band >> 1)}
varm arm 0 pwl(0 0 {RELEASE_S:.4g} 0 {RELEASE_S + 100e-12:.4g} {vdd})
.ic v(xcore.vctrl)={start_v:.4f}
.control
option method=trap klu
tran 50p {run_s:.4g}
wrdata loop.txt v(xcore.vctrl) v(xcore.p0a) v(xcore.p32a) {phases} i(vdd)
.endc
"""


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


def phase_errors(time_s, waves, vdd):
    """Phase 32 of each cycle against phase 0 of the next, on the line's own nodes."""
    ph0 = rising_edges(time_s, waves[:, 3], vdd / 2)
    ph32 = rising_edges(time_s, waves[:, 3 + 32], vdd / 2)
    count = min(len(ph32), len(ph0) - 1)
    if count < SETTLED_CYCLES + 2:
        raise SimulationFailed(f"loop: only {count} compared edges")
    return ph0[1:count + 1], ph32[:count] - ph0[1:count + 1]


def lock_figures(time_s, waves, vdd):
    edge_s, error_s = phase_errors(time_s, waves, vdd)
    after = np.flatnonzero(edge_s > RELEASE_S + PERIOD_S)
    final = float(np.mean(error_s[-SETTLED_CYCLES:]))
    outside = np.flatnonzero(np.abs(error_s - final) > LOCK_BAND_S)
    if not outside.size:
        locked_at = edge_s[0]
    elif outside[-1] + 1 < len(edge_s):
        locked_at = edge_s[outside[-1] + 1]
    else:
        locked_at = time_s[-1]
    return {
        "start_error_ps": abs(error_s[after[0]]) * 1e12,
        "lock_ns": (locked_at - RELEASE_S) * 1e9,
        "held_ns": (time_s[-1] - locked_at) * 1e9,
        "spe_ps": abs(final) * 1e12,
        "final_error_ps": final * 1e12,
    }, edge_s, error_s


def tap_skew(time_s, waves, vdd):
    """Delay from phase 32 to its PFD buffer less that from phase 0 to its own, in lock."""
    level = vdd / 2
    paths = []
    for node, buffered in ((3, 1), (35, 2)):
        start, end = rising_edges(time_s, waves[:, node], level), rising_edges(time_s, waves[:, buffered], level)
        start = start[-SETTLED_CYCLES:]
        later = np.searchsorted(end, start)
        later = later[later < len(end)]
        paths.append(np.mean(end[later] - start[:len(later)]))
    return (paths[1] - paths[0]) * 1e12


def untrimmed_spacing(time_s, waves, vdd):
    """Phases 0 to 32 of one late cycle, each edge the one nearest its nominal place."""
    level = vdd / 2
    start = rising_edges(time_s, waves[:, 3], level)[-3]
    edges = []
    for k in range(33):
        rises = rising_edges(time_s, waves[:, 3 + k], level)
        edges.append(rises[np.argmin(np.abs(rises - start - k * PERIOD_S / 32))])
    return spacing.measure(edges)


def duty_range(time_s, waves, vdd):
    """Lowest and highest duty at vdd/2 over phases 0 to 32, last cycles of the run."""
    duties = []
    for k in range(33):
        rises = rising_edges(time_s, waves[:, 3 + k], vdd / 2)
        falls = falling_edges(time_s, waves[:, 3 + k], vdd / 2)
        rises = rises[rises > time_s[-1] - SETTLED_CYCLES * PERIOD_S]
        shares = [(falls[(falls > a) & (falls < b)][0] - a) / (b - a) for a, b in zip(rises[:-1], rises[1:])
                  if np.any((falls > a) & (falls < b))]
        if not shares:
            raise SimulationFailed(f"phase {k} has no whole cycle at the end of the run")
        duties.append(100 * float(np.mean(shares)))
    return min(duties), max(duties)


def model_error_pct(params, band, start_v, edge_s, error_s):
    """Largest gap between the model's and the transistors' error over the step, in % of the step."""
    compared = error_s[edge_s > RELEASE_S + PERIOD_S]
    predicted = model.step_response(params, band, len(compared), PERIOD_S, start_vctrl_v=start_v,
                                    idle_cycles=ARMING_CYCLES)
    step = abs(compared[0])
    return 100 * float(np.max(np.abs(predicted[:len(compared)] - compared))) / step


def run(folder, vdd, params, record):
    """The whole transistor loop from the start control, with its figures and their parts."""
    figures = {}

    def report(**values):
        for name, value in values.items():
            print(f"{name} = {value:.6g}", flush=True)
        figures.update(values)

    band, lock_v = record["kept_band"], record["lock_vctrl_v"]
    start_v, target, predicted_s = start_control(params, band)
    run_s = run_length_s(predicted_s)
    up, dn = model.pump_currents_a(params, lock_v)
    pump_error_s = -model.pump_charge_c(params, 0.0, lock_v) / (0.5 * (up + dn))
    report(band=band, start_vctrl_v=start_v, start_target_ps=target * 1e12, model_lock_ns=predicted_s * 1e9,
           run_ns=run_s * 1e9, beta=model.beta(params, band, lock_v), pump_mismatch_pct=200 * (up - dn) / (up + dn))

    started = time.monotonic()
    run_deck(folder, "loop", loop_deck(vdd, band, start_v, run_s))
    wall_s = time.monotonic() - started
    time_s, waves = read_table(Path(folder) / "loop.txt", 37)
    lock, edge_s, error_s = lock_figures(time_s, waves, vdd)
    settled = time_s >= time_s[-1] - SETTLED_CYCLES * PERIOD_S
    supply_a = -np.trapezoid(waves[settled, 36], time_s[settled]) / (time_s[settled][-1] - time_s[settled][0])
    untrimmed = untrimmed_spacing(time_s, waves, vdd)
    skew_ps = tap_skew(time_s, waves, vdd)
    duty_low, duty_high = duty_range(time_s, waves, vdd)
    np.savetxt(Path(folder) / "lock.csv", np.column_stack([edge_s * 1e9, error_s * 1e12]), delimiter=",",
               header="time_ns,phase_error_ps", comments="")
    report(**lock, spe_tap_skew_ps=-skew_ps, spe_pump_ps=pump_error_s * 1e12,
           spe_rest_ps=lock["final_error_ps"] + skew_ps - pump_error_s * 1e12,
           model_error_pct=model_error_pct(params, band, start_v, edge_s, error_s),
           power_mw=supply_a * vdd * 1e3, dnl_untrimmed_lsb=untrimmed.dnl_lsb, inl_untrimmed_lsb=untrimmed.inl_lsb,
           duty_min_pct=duty_low, duty_max_pct=duty_high, loop_wall_s=wall_s,
           transistors=transistor_count([os.environ["SIGNOFF_NETLIST"],
                                         ROOT / "circuits/matrix.spice", ROOT / "circuits/dll_core.spice"]))
    return figures
