"""Pump balance, stopped-clock hold and power-down current of the pfd and cp at one corner."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from whitap.sim import SimulationFailed, falling_edges, read_table, report, rising_edges, run_deck

PERIOD_S = 2.5e-9
EDGE_S = 60e-12
ARM_SHARE = 17 / 32
EARLY_SHARE = 8 / 32
LOCK_VCTRL_V = 0.5
# Every cp here has band0 and band1 tied low: band 0 carries the highest current for a given ibias.
IBIAS_A = 40e-6
OFFSETS_S = (-10e-12, -5e-12, -2e-12, 0.0, 2e-12, 5e-12, 10e-12)
WARMUP_CYCLES = 3
REPEATS = 1
LONE_S = 450e-12
STEP_S = 5e-12
STOP_STEP_S = 50e-12
STOP_MAX_STEP_S = 100e-12
FLAG_FREQUENCIES_HZ = (300e6, 500e6)
FLAG_SHARES = (0.84, 0.92, 1.08, 1.2)
FLAG_CYCLES = 2
FLAG_WARMUP = 2
WRONG_SIGN_S = 2e-12
SWITCH_GATES = "v(xcp.up_off) v(xcp.up_on) v(xcp.dn_on) v(xcp.dn_off)"
WINDOW_MARGIN_V = 0.35
STOPS_S = (5e-9, 30e-9, 100e-9, 1e-6)
LOCK_CYCLES = 4
DELAY_GAIN_PS_PER_MV = -4.0
STEP_SHARE = 0.05
SETTLE_SHARE = 0.01
BIAS_NODES = ("vcasn", "vcasp", "vbp", "vbpa", "hold")
STEP_AT_S = 10e-9
STEP_STOP_S = 200e-9
PRESET_AT_S = 5e-9
PRESET_STOP_S = 80e-9


# phase sources

def phase_sources(vdd, rises, period_s=PERIOD_S):
    """One PWL source and a 2u/1u inverter for every phase, as in the pfd and cp bench.

    rises maps a phase node to the times its rising edge should reach the inverter's input
    crossing; each source falls there and rises again half a period later.
    """
    lines = []
    for node, times in rises.items():
        points = [(0.0, vdd)]
        for when in sorted(times):
            start = when - EDGE_S / 2
            points += [(start, vdd), (start + EDGE_S, 0.0), (start + period_s / 2, 0.0),
                       (start + period_s / 2 + EDGE_S, vdd)]
        text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines += [f"vs_{node} s_{node} 0 pwl({text})",
                  f"xmp_{node} {node} s_{node} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
                  f"xmn_{node} {node} s_{node} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1"]
    return "\n".join(lines) + "\n"


def compare_edges(offsets_s, first_s=PERIOD_S):
    """Edges of phases 0, 17 and 32 and of the early tap for one compare a period, phase 32
    offset_s after phase 0.

    Phase 17 arms each compare from the cycle before it, and the early tap of the reference edge
    that becomes phase 0 comes a quarter period ahead of it.
    """
    ph0 = first_s + PERIOD_S * np.arange(len(offsets_s))
    ph32 = ph0 + np.asarray(offsets_s, dtype=float)
    ph17 = ph0 - PERIOD_S + ARM_SHARE * PERIOD_S
    return {"ph0a": ph0, "ph0": ph0, "ph32a": ph32, "ph32": ph32, "ph17": ph17, "ph_early": ph0 - EARLY_SHARE * PERIOD_S}


PFD = "xpfd ph0a ph32a ph0 ph17 ph32 ph_early vdd up dn lead lag vdd 0 pfd\n" \
      "xlead lead_n lead vdd 0 sg13g2_inv_1\nxlag lag_n lag vdd 0 sg13g2_inv_1\n"


# balance

def balance_plan(offsets_s=OFFSETS_S):
    """Per cycle offset: warm-up at zero, then every offset REPEATS times, and the longest lone
    parts at start (up, then down), each after a cycle at zero so that the late reset of the one
    does not meet the arming of the other; the last cycle of each counts."""
    plan = [0.0] * WARMUP_CYCLES
    counted = []
    for offset in offsets_s:
        plan += [offset] * REPEATS
        counted.append(len(plan) - 1)
    lone = []
    for offset in (LONE_S, -LONE_S):
        plan += [0.0] + [offset] * REPEATS
        lone.append(len(plan) - 1)
    return plan, counted, lone


def sensed_cp():
    """A copy of cp whose vctrl switches reach vctrl through their own zero sources."""
    from whitap.decks import subckt
    ports, body = subckt("cp")
    body, up = re.subn(r"(?im)^(xp_sv\s+)vctrl\b", r"\1vctrl_up", body)
    body, dn = re.subn(r"(?im)^(xn_sv\s+)vctrl\b", r"\1vctrl_dn", body)
    if up != 1 or dn != 1:
        raise SimulationFailed("cp: the vctrl switches XP_SV and XN_SV were not found")
    return (f".subckt cp_sensed {' '.join(ports)}\n{body}vsense_up vctrl_up vctrl 0\n"
            f"vsense_dn vctrl_dn vctrl 0\n.ends cp_sensed\n")


def balance_deck(vdd, plan):
    """pfd and cp on ideal edges with vctrl and ibias held by sources.

    The up and down switches' drains go to vctrl through their own zero sources in a copy of cp,
    so the charge of each side is seen apart.
    """
    edges = compare_edges(plan)
    stop = PERIOD_S * (len(plan) + 1)
    return f"""
vdd vdd 0 {vdd}
ibias vdd ibias {IBIAS_A:.6g}
vctrl vctrl 0 {LOCK_VCTRL_V}
vzero zero 0 0
{sensed_cp()}{phase_sources(vdd, edges)}{PFD}xcp up dn zero zero zero zero zero ibias vctrl vdd 0 cp_sensed
.control
set num_threads=1
option method=trap
option klu
save i(vctrl) v(up) v(dn) v(xcp.hold) i(v.xcp.vsense_up) i(v.xcp.vsense_dn) {SWITCH_GATES}
tran {STEP_S:.6g} {stop:.6g}
wrdata balance.txt i(vctrl) v(up) v(dn) v(xcp.hold) i(v.xcp.vsense_up) i(v.xcp.vsense_dn) {SWITCH_GATES}
.endc
"""


def cycle_charges(time_s, current_a, centres_s, before_s=0.3 * PERIOD_S, after_s=0.7 * PERIOD_S):
    """Charge into vctrl over each cycle around its compare time."""
    time_s, current_a = np.asarray(time_s, dtype=float), np.asarray(current_a, dtype=float)
    if time_s.shape != current_a.shape or time_s.size < 2 or not np.all(np.isfinite(current_a)):
        raise SimulationFailed("charge: the current trace is empty or not finite")
    charges = []
    for centre in centres_s:
        begin, end = centre - before_s, centre + after_s
        if begin < time_s[0] or end > time_s[-1]:
            raise SimulationFailed(f"charge: the cycle at {centre * 1e9:.3f} ns is outside the trace")
        inside = (time_s > begin) & (time_s < end)
        t = np.concatenate([[begin], time_s[inside], [end]])
        i = np.interp(t, time_s, current_a)
        charges.append(float(np.trapezoid(i, t)))
    return np.asarray(charges)


def zero_crossing(offsets_s, charges_c):
    """The input offset of zero net charge, with the slope and the largest departure from a line.

    The charge must rise with the offset at every step, or the detector has a dead zone or a
    turn, and it must cross zero inside the offsets given.
    """
    x, q = np.asarray(offsets_s, dtype=float), np.asarray(charges_c, dtype=float)
    if x.size < 3 or x.shape != q.shape or not np.all(np.isfinite(q)):
        raise SimulationFailed("balance: three or more finite charges needed")
    order = np.argsort(x)
    x, q = x[order], q[order]
    if not np.all(np.diff(q) > 0):
        raise SimulationFailed(f"balance: net charge does not rise with the offset ({np.round(q * 1e15, 3)} fC)")
    if not q[0] < 0 < q[-1]:
        raise SimulationFailed(f"balance: net charge does not cross zero between {x[0] * 1e12:g} and "
                               f"{x[-1] * 1e12:g} ps")
    crossing = float(np.interp(0.0, q, x))
    slope, intercept = np.polyfit(x, q, 1)
    departure = float(np.max(np.abs(q - (slope * x + intercept))) / (slope * (x[-1] - x[0])))
    return crossing, float(slope), departure


def window_edges(time_s, wave, vdd, centre_s):
    """Rise and fall of one pulse at vdd/2 in the cycle around centre_s."""
    rise = rising_edges(time_s, wave, vdd / 2)
    fall = falling_edges(time_s, wave, vdd / 2)
    rise = rise[(rise > centre_s - 0.3 * PERIOD_S) & (rise < centre_s + 0.5 * PERIOD_S)]
    if not rise.size:
        raise SimulationFailed(f"no pulse at {centre_s * 1e9:.3f} ns")
    fall = fall[fall > rise[0]]
    if not fall.size or fall[0] > centre_s + 0.7 * PERIOD_S:
        raise SimulationFailed(f"the pulse at {centre_s * 1e9:.3f} ns does not end")
    return float(rise[0]), float(fall[0])


def crossings(time_s, difference, centre_s):
    """Where a switch pair's gate difference turns positive and back, around one compare."""
    return window_edges(time_s, difference, 0.0, centre_s)


def pump_currents(folder, vdd):
    """Up and down currents into a held vctrl over the window and at lock, and the hold offset."""
    low, high = WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V
    points = [low, 0.5 * (low + high), high, LOCK_VCTRL_V]
    body = f"""
vdd vdd 0 {vdd}
ibias vdd ibias {IBIAS_A:.6g}
vctrl vctrl 0 {LOCK_VCTRL_V}
vup up 0 0
vdn dn 0 0
xcp up dn 0 0 0 0 0 ibias vctrl vdd 0 cp
.control
set num_threads=1
option klu
foreach point {' '.join(f'{v:.6g}' for v in points)}
  alter vctrl dc=$point
  alter vup dc={vdd}
  alter vdn dc=0
  op
  let current = i(vctrl)
  let offset = v(xcp.hold) - v(vctrl)
  echo "up $point $&current $&offset"
  alter vup dc=0
  alter vdn dc={vdd}
  op
  let current = -i(vctrl)
  let offset = v(xcp.hold) - v(vctrl)
  echo "dn $point $&current $&offset"
end
.endc
"""
    return read_currents(run_deck(folder, "pfdcp_pump", body), points)


def read_currents(text, points):
    rows = re.findall(r"(?m)^(up|dn) (\S+) (\S+) (\S+)$", text)
    found = {}
    for kind, point, current, offset in rows:
        try:
            found[kind, round(float(point), 6)] = (float(current), float(offset))
        except ValueError:
            raise SimulationFailed(f"pump: unreadable row {kind} {point} {current} {offset}") from None
    table = {}
    for point in points:
        key = round(point, 6)
        if ("up", key) not in found or ("dn", key) not in found:
            raise SimulationFailed(f"pump: no up and down current at {point:.3f} V")
        up, dn = found["up", key][0], found["dn", key][0]
        if not (up > 0 and dn > 0):
            raise SimulationFailed(f"pump: a current at {point:.3f} V has the wrong sign")
        table[point] = {"up_a": up, "dn_a": dn, "mismatch_pct": 200 * abs(up - dn) / (up + dn),
                        "hold_offset_v": 0.5 * (found["up", key][1] + found["dn", key][1])}
    return table


def balance(folder, vdd, currents):
    """Input offset of zero net charge and its parts, each as the offset that would cancel it.

    Input offset is phase 32 less phase 0, the sign of the loop's phase error. The parts come
    from the compare at zero offset:
      mismatch: the up and down currents' difference over the both-on time (DC currents at lock)
      widths: the up pulse's width less the down pulse's at the pfd outputs
      up_switch, dn_switch: charge through each vctrl switch less its current times its pulse
        width, which takes in the steering drive's timing, charge sharing with the hold node as
        the switches move, and each switch's own feedthrough
      rest: charge into vctrl past the vctrl switches (the hold buffer's input and the preset
        gates), feedthrough alone
    up_steer and dn_steer are the gate-pair crossing windows less the pulse widths, for reference.
    The longest lone parts at start (LONE_S either way) are measured to show that the cut keeps
    out of them.
    """
    plan, counted, lone = balance_plan()
    run_deck(folder, "pfdcp_balance", balance_deck(vdd, plan))
    time_s, waves = read_table(Path(folder) / "balance.txt", 10)
    centres = compare_edges(plan)["ph0"]
    charges = cycle_charges(time_s, waves[:, 0], centres[counted])
    crossing, slope, departure = zero_crossing([plan[k] for k in counted], charges)

    zero = centres[counted[OFFSETS_S.index(0.0)]]
    up_rise, up_fall = window_edges(time_s, waves[:, 1], vdd, zero)
    dn_rise, dn_fall = window_edges(time_s, waves[:, 2], vdd, zero)
    overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    total, up_charge, dn_charge = (cycle_charges(time_s, wave, [zero])[0]
                                   for wave in (waves[:, 0], waves[:, 4], -waves[:, 5]))

    lock = currents[LOCK_VCTRL_V]
    up_a, dn_a = lock["up_a"], lock["dn_a"]
    mean = 0.5 * (up_a + dn_a)
    up_extra = up_charge / up_a - (up_fall - up_rise)
    dn_extra = dn_charge / dn_a - (dn_fall - dn_rise)
    parts = {"mismatch": -(up_a - dn_a) / mean * overlap,
             "widths": -((up_fall - up_rise) - (dn_fall - dn_rise)),
             "up_switch": -up_extra, "dn_switch": dn_extra,
             "rest": -(total - up_charge + dn_charge) / mean}
    up_start, up_end = crossings(time_s, waves[:, 7] - waves[:, 6], zero)
    dn_start, dn_end = crossings(time_s, waves[:, 8] - waves[:, 9], zero)
    steering = {"up_steer_ps": (up_end - up_start - (up_fall - up_rise)) * 1e12,
                "dn_steer_ps": (dn_end - dn_start - (dn_fall - dn_rise)) * 1e12,
                "up_extra_ps": up_extra * 1e12, "dn_extra_ps": dn_extra * 1e12}
    lone_parts = []
    for index in lone:
        centre = centres[index]
        rise_up, fall_up = window_edges(time_s, waves[:, 1], vdd, min(centre, centre + plan[index]))
        rise_dn, fall_dn = window_edges(time_s, waves[:, 2], vdd, min(centre, centre + plan[index]))
        lone_parts.append(abs((fall_up - rise_up) - (fall_dn - rise_dn)))
    inside = (time_s > zero - 0.3 * PERIOD_S) & (time_s < zero - 0.05 * PERIOD_S)
    hold_offset = float(np.mean(waves[inside, 3])) - LOCK_VCTRL_V
    return {"pump_balance_ps": crossing * 1e12,
            **{f"balance_{name}_ps": value * 1e12 for name, value in parts.items()},
            "balance_sum_ps": sum(parts.values()) * 1e12,
            "hold_offset_mv": hold_offset * 1e3, "both_on_ps": overlap * 1e12,
            "charge_gain_fc_per_ps": slope * 1e15 / 1e12, "balance_linearity_pct": departure * 100, **steering,
            "lone_up_ps": lone_parts[0] * 1e12, "lone_dn_ps": lone_parts[1] * 1e12}


# stopped reference

def stop_plan(balance_s, stops_s=STOPS_S):
    """Phase edges in lock with the reference stopped for each of stops_s in turn.

    Compares come a period apart, phase 32 balance_s after phase 0, each armed by phase 17 from
    the cycle before, and every reference edge passes the early tap a quarter period ahead of its
    phase 0. When the reference stops after the phase 0 edge at c, that edge still comes out of the
    line as phase 32 one period later with no phase 0 edge to meet it. The reference
    comes back stop_s after its first missing edge, and that edge reaches phase 32 a period later.
    Returns the edges, per stop the time after the last full compare and the time after the first
    edge back (before it is armed again), and the end of the run.
    """
    ph0, ph32, ph17, marks = [], [], [], []
    t = PERIOD_S
    for stop in stops_s:
        for _ in range(LOCK_CYCLES):
            ph0.append(t)
            ph32.append(t + balance_s)
            ph17.append(t - PERIOD_S + ARM_SHARE * PERIOD_S)
            t += PERIOD_S
        # the last reference edge, seen at phase 32 only
        ph32.append(t + balance_s)
        ph17.append(t - PERIOD_S + ARM_SHARE * PERIOD_S)
        before = t - 0.3 * PERIOD_S
        t += stop
        ph0.append(t)
        marks.append((before, t + 0.45 * PERIOD_S))
        t += PERIOD_S
    ph0 = np.asarray(ph0)
    edges = {"ph0a": ph0, "ph0": ph0, "ph32a": np.asarray(ph32), "ph32": np.asarray(ph32), "ph17": np.asarray(ph17),
             "ph_early": ph0 - EARLY_SHARE * PERIOD_S}
    return edges, marks, t


def stop_deck(vdd, edges, stop_s):
    return f"""
vdd vdd 0 {vdd}
ibias vdd ibias {IBIAS_A:.6g}
vzero zero 0 0
{phase_sources(vdd, edges)}{PFD}xcp up dn zero zero zero zero zero ibias vctrl vdd 0 cp
xlf vctrl 0 lf
.ic v(vctrl)={LOCK_VCTRL_V}
.control
set num_threads=1
option method=trap
option klu
save v(vctrl) v(up) v(dn) v(xpfd.up_q) v(xpfd.dn_q) v(xpfd.flag)
tran {STOP_STEP_S:.6g} {stop_s:.6g} 0 {STOP_MAX_STEP_S:.6g}
wrdata stop.txt v(vctrl) v(up) v(dn) v(xpfd.up_q) v(xpfd.dn_q) v(xpfd.flag)
.endc
"""


def stop_changes(time_s, vctrl_v, marks):
    """vctrl after each stop less vctrl before it, in volts."""
    time_s, vctrl_v = np.asarray(time_s, dtype=float), np.asarray(vctrl_v, dtype=float)
    if time_s.size < 2 or not np.all(np.isfinite(vctrl_v)):
        raise SimulationFailed("stop: the vctrl trace is empty or not finite")
    changes = []
    for before, after in marks:
        if before < time_s[0] or after > time_s[-1]:
            raise SimulationFailed(f"stop: {after * 1e9:.2f} ns is outside the trace")
        changes.append(float(np.interp(after, time_s, vctrl_v) - np.interp(before, time_s, vctrl_v)))
    return changes


def delay_changes(text, kdl_ps_per_mv):
    """The stop figures of a pfdcp log in ps of line delay, from a delay gain in ps/mV."""
    changes = {f"stop_{label}_ps": float(value) * kdl_ps_per_mv
               for label, value in re.findall(r"(?m)^stop_(\w+)_mv = (\S+)$", text)}
    droop = re.search(r"(?m)^stop_droop_mv_per_us = (\S+)$", text)
    if not changes or not droop:
        raise SimulationFailed("stop: no stop figures in the pump runs' log")
    changes["stop_droop_ps_per_us"] = float(droop.group(1)) * kdl_ps_per_mv
    return changes


def longest_pulse(time_s, wave, vdd, begin_s, end_s):
    """The longest high time of a wave between two times, an open pulse counting to end_s."""
    rise = rising_edges(time_s, wave, vdd / 2)
    fall = falling_edges(time_s, wave, vdd / 2)
    longest = 0.0
    for start in rise[(rise > begin_s) & (rise < end_s)]:
        later = fall[fall > start]
        longest = max(longest, (later[0] if later.size else end_s) - start)
    return longest


def stopped_clock(folder, vdd, balance_s):
    edges, marks, stop = stop_plan(balance_s)
    run_deck(folder, "pfdcp_stop", stop_deck(vdd, edges, stop))
    time_s, waves = read_table(Path(folder) / "stop.txt", 6)
    if time_s[-1] < stop * 0.999:
        raise SimulationFailed(f"stop: the transient ended at {time_s[-1]:.4g} s")
    changes = stop_changes(time_s, waves[:, 0], marks)
    found = {}
    for stop_s, change in zip(STOPS_S, changes):
        label = f"{stop_s * 1e9:.0f}ns" if stop_s < 1e-6 else f"{stop_s * 1e6:.0f}us"
        found[f"stop_{label}_mv"] = change * 1e3
        found[f"stop_{label}_estimate_ps"] = change * 1e3 * DELAY_GAIN_PS_PER_MV
    # droop over the longest stop, from 100 ns after the cut to just before the reference returns
    last = marks[-1][1] - 0.45 * PERIOD_S
    begin, end = last - STOPS_S[-1] + 100e-9, last - 5e-9
    slope = (np.interp(end, time_s, waves[:, 0]) - np.interp(begin, time_s, waves[:, 0])) / (end - begin)
    found["stop_droop_mv_per_us"] = slope * 1e3 * 1e-6
    found["stop_droop_estimate_ps_per_us"] = found["stop_droop_mv_per_us"] * DELAY_GAIN_PS_PER_MV
    found["stop_pulse_ps"] = 1e12 * max(longest_pulse(time_s, waves[:, k], vdd, before, after)
                                       for k in (1, 2) for before, after in marks)
    found["stop_cut_ps"] = 1e12 * max(longest_pulse(time_s, waves[:, k], vdd, before, after)
                                     for k in (3, 4) for before, after in marks)
    return found


# flag at the ends of the detector's range

def line_edges(shares, period_s, warmup=FLAG_WARMUP, cycles=FLAG_CYCLES):
    """Phase and early-tap edges of a line whose delay is share x period_s, each share held for
    cycles reference edges after warmup edges at one period.

    Reference edge k reaches phase 0 at (k + 1) period_s; the early tap is two cells (a quarter
    of the delay) ahead of it, phase 17 follows at 17/32 and phase 32 at the whole delay. The
    compare at reference edge k pairs its phase 0 with phase 32 of edge k - 1. Returns the edges
    and, for the last edge of each share, its phase 0 time, when the same delay has held since
    the edge before.
    """
    plan = [1.0] * warmup
    counted = []
    for share in shares:
        plan += [float(share)] * cycles
        counted.append(len(plan) - 1)
    ph0 = period_s * (np.arange(len(plan)) + 1)
    delay = np.asarray(plan) * period_s
    edges = {"ph0a": ph0, "ph0": ph0, "ph32a": ph0 + delay, "ph32": ph0 + delay, "ph17": ph0 + ARM_SHARE * delay,
             "ph_early": ph0 - EARLY_SHARE * delay}
    return edges, ph0[counted], ph0[-1] + 2 * period_s


def wrong_signs(shares, offsets_s):
    """Compares whose net charge, as an input offset, lies more than WRONG_SIGN_S on the other side
    of zero from the delay's error (share - 1).

    A compare that pumps nothing reads a fraction of a ps of feedthrough either way, which is not
    a pulse of the wrong sign.
    """
    return sum(1 for share, offset in zip(shares, offsets_s) if (share - 1) * offset < 0 and abs(offset) > WRONG_SIGN_S)


def flag_range(folder, vdd, currents):
    """Net charge at the short and long ends of the detector's range at 300 and 500 MHz.

    At the short end phase 32 comes early and its flop is set before the early tap sets the flag,
    so the down pulse loses the flag's lateness. The charge must keep the sign of the error.
    Each compare is shown as the input offset that a pulse pair of the mean pump current would
    need for the same charge, beside the real offset, (share - 1) x period, and with the part of
    the down pulse that the flag took off (beyond what the output gate takes off the up pulse).
    """
    lock = currents[LOCK_VCTRL_V]
    mean = 0.5 * (lock["up_a"] + lock["dn_a"])
    found, wrong = {}, 0
    for frequency in FLAG_FREQUENCIES_HZ:
        period = 1 / frequency
        edges, centres, stop = line_edges(FLAG_SHARES, period)
        name = f"pfdcp_flag_{frequency / 1e6:.0f}"
        body = f"""
vdd vdd 0 {vdd}
ibias vdd ibias {IBIAS_A:.6g}
vctrl vctrl 0 {LOCK_VCTRL_V}
vzero zero 0 0
{phase_sources(vdd, edges, period)}{PFD}xcp up dn zero zero zero zero zero ibias vctrl vdd 0 cp
.control
set num_threads=1
option method=trap
option klu
save i(vctrl) v(up) v(xpfd.up_q) v(dn) v(xpfd.dn_q)
tran {STEP_S:.6g} {stop:.6g}
wrdata flag.txt i(vctrl) v(up) v(xpfd.up_q) v(dn) v(xpfd.dn_q)
.endc
"""
        run_deck(folder, name, body)
        time_s, waves = read_table(Path(folder) / "flag.txt", 5)
        charges = cycle_charges(time_s, waves[:, 0], centres, 0.3 * period, 0.7 * period)
        wrong += wrong_signs(FLAG_SHARES, charges / mean)
        for share, centre, charge in zip(FLAG_SHARES, centres, charges):
            label = f"{frequency / 1e6:.0f}mhz_{share * 100:.0f}"
            found[f"flag_{label}_offset_ps"] = (share - 1) * period * 1e12
            found[f"flag_{label}_charge_ps"] = charge / mean * 1e12
            begin, end = centre - 0.3 * period, centre + 0.7 * period
            up, up_flop, dn, dn_flop = (longest_pulse(time_s, waves[:, k], vdd, begin, end) for k in range(1, 5))
            found[f"flag_{label}_dn_cut_ps"] = ((dn_flop - dn) - (up_flop - up)) * 1e12
    found["flag_wrong_sign"] = wrong
    return found


# power-down

def power_down(folder, vdd):
    """Supply current of cp with pd and preset high, ibias from the powered-down bias."""
    body = f"""
vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}
vpd pd 0 {vdd}
vpreset preset 0 {vdd}
vctrl vctrl 0 {LOCK_VCTRL_V}
xbias vctrl vcn vcp ibias pd vdd 0 bias
xcp 0 0 0 preset pd 0 0 ibias vctrl vddcp 0 cp
.control
set num_threads=1
op
let current = -i(vddcp) * 1e6
echo "cp_pd_current_ua = $&current"
.endc
"""
    text = run_deck(folder, "pfdcp_pd", body)
    match = re.search(r"(?m)^cp_pd_current_ua = (\S+)\s*$", text)
    if not match:
        raise SimulationFailed("pd: supply current not printed")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SimulationFailed(f"pd: supply current printed as {match.group(1)!r}") from None
    return {"cp_pd_current_ua": value}


def preset_settling(folder, vdd):
    """Time from pd falling, with preset held high, until vctrl on the filter is within 1% of
    its final value."""
    body = f"""
vdd vdd 0 {vdd}
ibias vdd ibias {IBIAS_A:.6g}
vpd pd 0 pwl(0 {vdd} {PRESET_AT_S:.6g} {vdd} {PRESET_AT_S + 60e-12:.6g} 0)
vpreset preset 0 {vdd}
xcp 0 0 0 preset pd 0 0 ibias vctrl vdd 0 cp
xlf vctrl 0 lf
.ic v(vctrl)=0
.control
set num_threads=1
option klu
tran 20p {PRESET_STOP_S:.6g}
wrdata preset.txt v(vctrl)
.endc
"""
    run_deck(folder, "pfdcp_preset", body)
    time_s, waves = read_table(Path(folder) / "preset.txt", 1)
    return {"wake_preset_settle_ns": settle_time(time_s, waves[:, 0], PRESET_AT_S) * 1e9,
            "preset_v": float(waves[-1, 0])}


# bias nodes

def settle_time(time_s, wave, step_s, share=SETTLE_SHARE):
    """Time after step_s until the wave stays within share of its whole move of its final value.

    The last fifth of the run must be settled, so that the end counts as final.
    """
    time_s, wave = np.asarray(time_s, dtype=float), np.asarray(wave, dtype=float)
    if time_s.size < 2 or not np.all(np.isfinite(wave)) or step_s >= time_s[-1]:
        raise SimulationFailed("settle: the trace is empty, not finite or ends before the step")
    start = float(np.interp(step_s, time_s, wave))
    final = wave[-1]
    move = abs(final - start)
    if move == 0:
        raise SimulationFailed("settle: the node did not move")
    outside = np.flatnonzero((time_s >= step_s) & (np.abs(wave - final) > share * move))
    if not outside.size:
        return 0.0
    settled = float(time_s[min(outside[-1] + 1, time_s.size - 1)] - step_s)
    if settled > 0.8 * (time_s[-1] - step_s):
        raise SimulationFailed("settle: the node is still moving near the end of the run")
    return settled


def bias_settling(folder, vdd):
    """Settling to 1% of the move of the pump's bias nodes and its up and down currents after a
    5% ibias step, with each node's move."""
    nodes = " ".join(f"v(xcp.{node})" for node in BIAS_NODES)
    step = IBIAS_A * (1 + STEP_SHARE)
    body = f"""
vdd vdd 0 {vdd}
ibias vdd ibias pwl(0 {IBIAS_A:.6g} {STEP_AT_S:.6g} {IBIAS_A:.6g} {STEP_AT_S + 100e-12:.6g} {step:.6g})
vup_ctrl vup 0 {LOCK_VCTRL_V}
vdn_ctrl vdn 0 {LOCK_VCTRL_V}
xup vdd 0 0 0 0 0 0 ibias vup vdd 0 cp
xdn 0 vdd 0 0 0 0 0 ibias2 vdn vdd 0 cp
ibias2 vdd ibias2 pwl(0 {IBIAS_A:.6g} {STEP_AT_S:.6g} {IBIAS_A:.6g} {STEP_AT_S + 100e-12:.6g} {step:.6g})
xcp 0 0 0 0 0 0 0 ibias3 vctrl vdd 0 cp
vctrl vctrl 0 {LOCK_VCTRL_V}
ibias3 vdd ibias3 pwl(0 {IBIAS_A:.6g} {STEP_AT_S:.6g} {IBIAS_A:.6g} {STEP_AT_S + 100e-12:.6g} {step:.6g})
.control
set num_threads=1
option method=trap
option klu
tran 50p {STEP_STOP_S:.6g}
wrdata settle.txt i(vup_ctrl) i(vdn_ctrl) {nodes}
.endc
"""
    run_deck(folder, "pfdcp_settle", body)
    time_s, waves = read_table(Path(folder) / "settle.txt", 2 + len(BIAS_NODES))
    found = {"settle_up_ns": settle_time(time_s, waves[:, 0], STEP_AT_S) * 1e9,
             "settle_dn_ns": settle_time(time_s, waves[:, 1], STEP_AT_S) * 1e9}
    for k, node in enumerate(BIAS_NODES, 2):
        found[f"settle_{node}_ns"] = settle_time(time_s, waves[:, k], STEP_AT_S) * 1e9
        found[f"move_{node}_mv"] = (waves[-1, k] - np.interp(STEP_AT_S, time_s, waves[:, k])) * 1e3
    return found


# the whole run

def run(folder, vdd):
    """Every pfd and cp figure at this corner, printed and returned."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    currents = pump_currents(folder, vdd)
    points = sorted(currents)
    figures.update(report(
        pump_up_ua=currents[LOCK_VCTRL_V]["up_a"] * 1e6, pump_dn_ua=currents[LOCK_VCTRL_V]["dn_a"] * 1e6,
        mismatch_lock_pct=currents[LOCK_VCTRL_V]["mismatch_pct"],
        mismatch_pct=max(value["mismatch_pct"] for value in currents.values()),
        mismatch_low_pct=currents[points[0]]["mismatch_pct"], mismatch_high_pct=currents[points[-1]]["mismatch_pct"]))
    found = balance(folder, vdd, currents)
    figures.update(report(**found))

    # The stop deck is the longest, so it runs beside the others, which take about as long in turn.
    def the_rest():
        return [flag_range(folder, vdd, currents), power_down(folder, vdd), preset_settling(folder, vdd),
                bias_settling(folder, vdd)]

    with ThreadPoolExecutor(max_workers=2) as pool:
        stop = pool.submit(stopped_clock, folder, vdd, found["pump_balance_ps"] * 1e-12)
        rest = pool.submit(the_rest)
        figures.update(report(**stop.result()))
        print(f"stop_*_estimate_ps take a delay gain of {DELAY_GAIN_PS_PER_MV:g} ps/mV; the model bench converts "
              f"stop_*_mv with its own corner's gain at lock", flush=True)
        for part in rest.result():
            figures.update(report(**part))
    return figures


if __name__ == "__main__":
    run(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
