"""Offset of the spacing comparator in each order and after the swap, on copies of one mismatch sample."""

import os
from pathlib import Path

import numpy as np

from whitap.sim import SimulationFailed, read_table, report, run_deck

PERIOD_S = 2.5e-9
EDGE_S = 70e-12
SPAN_S = 312e-12
FIRST_S = 0.5e-9
RELEASE_S = 0.2e-9
CYCLES = 8
PULSE_CYCLES = 10
SWING_S = 10e-12
COPIES = 2
WIRE = "10f"
STEP_S = 20e-12

# The window opens on the first rise of b after release, which comes at the end of pair 0, and
# holds pairs 1 to 8. The caps are read at the falls of a, between pulses.
FIRST_PAIR = 1
FALLS_S = FIRST_S + PERIOD_S / 2 + PERIOD_S * np.arange(FIRST_PAIR - 1, FIRST_PAIR + CYCLES)
MIDDLE_S = FALLS_S[CYCLES // 2]
END_S = FALLS_S[-1] + 0.4 * PERIOD_S
STROBE_S = END_S + 0.05e-9
STOP_S = STROBE_S + 1.0e-9

LATCH_COPIES = 6
LATCH_RAMP_V = 12e-3
LATCH_STROBES = 40
LATCH_STROBE_S = 3e-9


# sources

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def edge_source(name, rises, vdd):
    """An inverted clock that falls at each rise time, so the driver inverter rises there."""
    points = [(0.0, vdd)]
    for when in rises:
        start = when - EDGE_S / 2
        points += [(start, vdd), (start + EDGE_S, 0.0), (start + PERIOD_S / 2, 0.0),
                   (start + PERIOD_S / 2 + EDGE_S, vdd)]
    return f"v{name} s_{name} 0 {pwl(points)}\n"


def sense_rises(swing_s=SWING_S):
    """Rising edges of a, m and b; the interval difference is +swing in the first half of the
    window and -swing in the second."""
    a = FIRST_S + PERIOD_S * np.arange(PULSE_CYCLES)
    difference = np.where(np.arange(PULSE_CYCLES) < FIRST_PAIR + CYCLES // 2, swing_s, -swing_s)
    return {"a": a, "m": a + (SPAN_S + difference) / 2, "b": a + SPAN_S}


def drivers(copy):
    """The sense outputs' 2u/1u inverters and their wires; no mismatch of their own, so what
    is measured is the comparator's."""
    lines = []
    for node in "amb":
        lines += [f"xmp_{node}{copy} {node}{copy} s_{node} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 mm_ok=0",
                  f"xmn_{node}{copy} {node}{copy} s_{node} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 mm_ok=0",
                  f"xcw_{node}{copy} {node}{copy} 0 cparasitic c={WIRE}"]
    return "\n".join(lines) + "\n"


# comparator copies

def comparator_deck(vdd, copies=COPIES):
    rises = sense_rises()
    lines = [f"vdd vdd 0 {vdd}", "vswap swap 0 dc 0",
             f"vrst spc_rst 0 {pwl([(0, vdd), (RELEASE_S, vdd), (RELEASE_S + 100e-12, 0)])}",
             f"vstrobe spc_strobe 0 {pwl([(0, 0), (STROBE_S, 0), (STROBE_S + 100e-12, vdd)])}"]
    body = "\n".join(lines) + "\n" + "".join(edge_source(node, rises[node], vdd) for node in "amb")
    saved = []
    for copy in range(copies):
        body += drivers(copy)
        body += f"xspc{copy} a{copy} m{copy} b{copy} swap spc_rst spc_strobe out{copy} 0 vdd 0 spc\n"
        body += f"xcw_out{copy} out{copy} 0 cparasitic c=5f\n"
        saved += [f"v(xspc{copy}.cap_a)", f"v(xspc{copy}.cap_b)", f"v(out{copy})"]
    runs = []
    for order in (0, 1):
        runs += [f"alter vswap dc={vdd * order}",
                 f"tran {STEP_S:.4g} {STOP_S:.6g}",
                 f"wrdata order{order}.txt {' '.join(saved)}"]
    return (body + ".control\nset num_threads=1\noption method=trap klu\n" + "\n".join(runs)
            + "\nrusage time\n.endc\n")


def sample_at(time_s, wave, when_s):
    if not time_s[0] <= when_s <= time_s[-1]:
        raise SimulationFailed(f"no sample at {when_s * 1e9:.3g} ns")
    return float(np.interp(when_s, time_s, wave))


def order_offset(spreads_v, swing_s=SWING_S, cycles=CYCLES):
    """Interval difference at which the caps end equal, the gain in V/s of difference over the
    window, the spread kept from one pair of cycles to the next and the fit's worst residual.

    spreads_v holds the caps' spread at the window's start and after every pair of cycles. The
    chop feeds each cap through the other leg every second cycle, so the spread follows a leaky
    integrator from pair to pair: S[k + 1] = kept * S[k] + gain * (D - offset), with D = +swing
    over the first half of the window and -swing over the second. Each pair ends with a chop
    toggle that shares the steering node between the caps, so the spread leaks faster than the
    caps' mean and the leak is fitted here on the spread itself.
    """
    spreads_v = np.asarray(spreads_v, dtype=float)
    pairs = cycles // 2
    if len(spreads_v) != pairs + 1:
        raise SimulationFailed(f"{len(spreads_v)} spread readings for {pairs} pairs of cycles")
    swings = np.where(np.arange(pairs) < pairs // 2, 1.0, -1.0)
    terms = np.column_stack([spreads_v[:-1], swings, -np.ones(pairs)])
    (kept, per_swing, shift), *_ = np.linalg.lstsq(terms, spreads_v[1:], rcond=None)
    if not 0 < kept < 1.5 or abs(per_swing) < 1e-4 * max(np.abs(spreads_v).max(), 1e-3):
        raise SimulationFailed("the caps did not follow the interval difference")
    residual = np.abs(terms @ [kept, per_swing, shift] - spreads_v[1:]).max()
    gain = abs(per_swing) / swing_s * sum(kept ** k for k in range(pairs))
    return shift / per_swing * swing_s, gain, kept, residual


def comparator_offsets(folder, vdd, copies=COPIES):
    run_deck(folder, "spc_copies", comparator_deck(vdd, copies))
    found = [{} for _ in range(copies)]
    for order in (0, 1):
        time_s, waves = read_table(Path(folder) / f"order{order}.txt", 3 * copies)
        for copy in range(copies):
            spread = waves[:, 3 * copy] - waves[:, 3 * copy + 1]
            common = (waves[:, 3 * copy] + waves[:, 3 * copy + 1]) / 2
            offset_s, gain, kept, residual = order_offset([sample_at(time_s, spread, when) for when in FALLS_S[::2]])
            found[copy][f"kept{order}"] = kept
            found[copy][f"residual{order}_v"] = residual
            found[copy][f"offset{order}_s"] = offset_s
            found[copy][f"gain{order}_v_per_s"] = gain
            found[copy][f"common{order}_v"] = sample_at(time_s, common, END_S)
            found[copy][f"out{order}"] = int(sample_at(time_s, waves[:, 3 * copy + 2], STOP_S) > vdd / 2)
    return found


# preamplifier and latch copies

def latch_deck(vdd, common_v, copies=LATCH_COPIES):
    """Copies of the preamplifier and latch, on a reference of their own, strobed every 3 ns while
    in_a ramps past in_b; each strobe lasts long enough for the latch to reach the rails."""
    stop_s = LATCH_STROBES * LATCH_STROBE_S
    points = [(0, vdd)]
    for k in range(LATCH_STROBES):
        start = k * LATCH_STROBE_S + LATCH_STROBE_S / 2
        points += [(start, vdd), (start + 20e-12, 0), (start + LATCH_STROBE_S * 0.45, 0),
                   (start + LATCH_STROBE_S * 0.45 + 20e-12, vdd)]
    lines = [f"vdd vdd 0 {vdd}", f"vclock clock_n 0 {pwl(points)}",
             f"vin_b in_b 0 {common_v:.6g}",
             f"vin_a in_a 0 {pwl([(0, common_v - LATCH_RAMP_V), (stop_s, common_v + LATCH_RAMP_V)])}",
             "xbias vdd bias_p vdd 0 spc_bias"]
    saved = []
    for copy in range(copies):
        lines.append(f"xdecide{copy} in_a in_b clock_n out_a{copy} out_b{copy} bias_p vdd 0 spc_decide")
        lines += [f"xbuf_a{copy} out_a{copy} set_n{copy} vdd 0 spc_inv", f"xbuf_b{copy} out_b{copy} clear_n{copy} vdd 0 spc_inv"]
        saved += [f"v(out_a{copy})", f"v(out_b{copy})"]
    return ("\n".join(lines) + f"\n.control\nset num_threads=1\noption method=trap klu\n"
            f"tran {STEP_S:.4g} {stop_s:.6g}\nwrdata latch.txt {' '.join(saved)}\n.endc\n")


def latch_threshold(time_s, out_a, out_b, vdd):
    """in_a - in_b where the decisions turn from one side to the other.

    Near its threshold the latch may still sit between the rails at the end of a strobe, so such
    strobes count as undecided. They must lie between the last decision of one side and the first
    of the other, and there may be four at most.
    """
    stop_s = LATCH_STROBES * LATCH_STROBE_S
    ramp = lambda when: -LATCH_RAMP_V + 2 * LATCH_RAMP_V * when / stop_s
    decided = []
    for k in range(LATCH_STROBES):
        start = k * LATCH_STROBE_S + LATCH_STROBE_S / 2
        when = start + 0.44 * LATCH_STROBE_S
        a, b = sample_at(time_s, out_a, when), sample_at(time_s, out_b, when)
        if abs(a - b) > vdd / 4:
            decided.append((ramp(start), a > b))
    if len(decided) < LATCH_STROBES - 4:
        raise SimulationFailed(f"the latch left {LATCH_STROBES - len(decided)} strobes undecided")
    flips = [k for k in range(1, len(decided)) if decided[k][1] != decided[k - 1][1]]
    if len(flips) != 1:
        raise SimulationFailed(f"latch decisions flip {len(flips)} times over the ramp of "
                               f"+-{LATCH_RAMP_V * 1e3:g} mV")
    return (decided[flips[0] - 1][0] + decided[flips[0]][0]) / 2


def latch_offsets(folder, vdd, common_v, copies=LATCH_COPIES):
    run_deck(folder, "spc_latch", latch_deck(vdd, common_v, copies))
    time_s, waves = read_table(Path(folder) / "latch.txt", 2 * copies)
    return [latch_threshold(time_s, waves[:, 2 * copy], waves[:, 2 * copy + 1], vdd)
            for copy in range(copies)]


# figures

def summary(copies, latch_v):
    """Per-copy lines and the corner's figures in ps of interval difference."""
    order0 = np.array([c["offset0_s"] for c in copies]) * 1e12
    order1 = np.array([c["offset1_s"] for c in copies]) * 1e12
    swapped = (order0 + order1) / 2
    gain = np.mean([c[f"gain{o}_v_per_s"] for c in copies for o in (0, 1)]) * 1e-9
    latch = np.asarray(latch_v) * 1e3 / gain
    for k, copy in enumerate(copies):
        print(f"copy {k}: order 0 {order0[k]:+.2f} ps, order 1 {order1[k]:+.2f} ps, swapped {swapped[k]:+.2f} ps, "
              f"outputs {copy['out0']} {copy['out1']}, spread kept a pair {copy['kept0']:.3f} "
              f"{copy['kept1']:.3f}", flush=True)
    figures = report(
        offset_order0_mean_ps=order0.mean(), offset_order0_sigma_ps=order0.std(ddof=1),
        offset_order1_mean_ps=order1.mean(), offset_order1_sigma_ps=order1.std(ddof=1),
        offset_swapped_mean_ps=swapped.mean(), offset_swapped_sigma_ps=swapped.std(ddof=1),
        offset_swapped_worst_ps=np.abs(swapped).max(),
        front_end_worst_ps=max(np.abs(order0).max(), np.abs(order1).max()),
        latch_mean_ps=latch.mean(), latch_sigma_ps=latch.std(ddof=1), latch_worst_ps=np.abs(latch).max(),
        gain_mv_per_ps=gain, common_mode_v=np.mean([c["common0_v"] for c in copies]),
        fit_residual_mv=max(c[f"residual{o}_v"] for c in copies for o in (0, 1)) * 1e3)
    figures.update(report(dead_zone_ps=figures["front_end_worst_ps"] + figures["latch_worst_ps"]))
    return figures


def run(folder, vdd, copies=COPIES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = comparator_offsets(folder, vdd, copies)
    common_v = float(np.mean([c["common0_v"] for c in found]))
    return summary(found, latch_offsets(folder, vdd, common_v))


if __name__ == "__main__":
    run(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
