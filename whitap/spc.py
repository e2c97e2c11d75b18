"""Offset of the spacing comparator in each order and after the swap, on copies of one mismatch sample."""

import os
from pathlib import Path

import numpy as np

from whitap.sim import SimulationFailed, falling_edges, read_table, report, rising_edges, run_deck

PERIOD_S = 2.5e-9
EDGE_S = 70e-12
SPAN_S = 312e-12
FIRST_S = 0.5e-9
RELEASE_S = 0.2e-9
CYCLES = 8
PULSE_CYCLES = 10
SWING_S = 10e-12
COPIES = 2
SAVED = 7
WIRE = "10f"
STEP_S = 20e-12

# The release is retimed to the fall of b in pair 0, so the window opens at the rise of b that ends
# pair 1 and holds pairs 2 to 9. The caps are read at the falls of a, between pulses.
FIRST_PAIR = 2
FALLS_S = FIRST_S + PERIOD_S / 2 + PERIOD_S * np.arange(FIRST_PAIR - 1, FIRST_PAIR + CYCLES)
MIDDLE_S = FALLS_S[CYCLES // 2]
END_S = FALLS_S[-1] + 0.4 * PERIOD_S
STROBE_S = END_S + 0.05e-9
STOP_S = STROBE_S + 1.0e-9

# The sweep releases one copy at instants about a rise of b, over one period and closer together
# within 0.4 ns of the rise, where an unretimed release gave clk_count a runt. The inputs move
# rather than the release, so every run starts just before its release. The window opens at the
# second rise of b after the release, or at the third after a release close to a rise, and the
# copy's state is read just after.
SWEEP_RELEASES_S = np.array([-2.0, -1.5, -1.25, -0.8, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1]) * 1e-9
SWEEP_RELEASE_S = 0.5e-9
SWEEP_NEAR_S = 0.25e-9
SWEEP_MARGIN_S = 1.3e-9
SWEEP_READ_S = 0.3e-9
SWEEP_STEP_S = STEP_S
RAMP_S = 100e-12
OPENED_STATE = {"armed": 1, "rst_n": 1, "run": 1, "count0": 1, "count1": 0, "count2": 0, "seen": 0,
                "stop": 0, "chop": 1, "window_n": 0}

LATCH_COPIES = 6
LATCH_RAMP_V = 12e-3
LATCH_STROBES = 40
LATCH_STROBE_S = 3e-9


# sources

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def edge_points(rises, vdd):
    """An inverted clock that falls at each rise time, so the driver inverter rises there. Edges
    before time 0 set the level it starts from."""
    points = []
    for when in rises:
        start = when - EDGE_S / 2
        points += [(start, vdd), (start + EDGE_S, 0.0), (start + PERIOD_S / 2, 0.0),
                   (start + PERIOD_S / 2 + EDGE_S, vdd)]
    if points[0][0] >= 0:
        return [(0.0, vdd)] + points
    times, levels = np.array(points).T
    return [(0.0, float(np.interp(0.0, times, levels)))] + [point for point in points if point[0] > 0]


def edge_source(name, rises, vdd):
    return f"v{name} s_{name} 0 {pwl(edge_points(rises, vdd))}\n"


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
        saved += [f"v(xspc{copy}.cap_a)", f"v(xspc{copy}.cap_b)", f"v(out{copy})", f"v(a{copy})", f"v(b{copy})",
                  f"v(xspc{copy}.window_n)", f"v(xspc{copy}.chop)"]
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
        time_s, waves = read_table(Path(folder) / f"order{order}.txt", SAVED * copies)
        for copy in range(copies):
            cap_a, cap_b, out, a, b, window_n, chop = waves[:, SAVED * copy:SAVED * (copy + 1)].T
            spread = cap_a - cap_b
            common = (cap_a + cap_b) / 2
            offset_s, gain, kept, residual = order_offset([sample_at(time_s, spread, when) for when in FALLS_S[::2]])
            found[copy][f"kept{order}"] = kept
            found[copy][f"residual{order}_v"] = residual
            found[copy][f"offset{order}_s"] = offset_s
            found[copy][f"gain{order}_v_per_s"] = gain
            found[copy][f"common{order}_v"] = sample_at(time_s, common, END_S)
            found[copy][f"out{order}"] = int(sample_at(time_s, out, STOP_S) > vdd / 2)
            found[copy][f"window{order}"] = window_pairs(time_s, a, b, window_n, chop, vdd / 2, RELEASE_S)
    return found


def window_pairs(time_s, a, b, window_n, chop, level, after_s):
    """Pulse pairs wholly inside the first integration window after after_s, pairs that the window
    cuts, and pairs taken with chop high. A pair runs from a rise of a to the next rise of b."""
    opens = falling_edges(time_s, window_n, level)
    opens = opens[opens > after_s]
    if not opens.size:
        raise SimulationFailed("the window did not open")
    closes = rising_edges(time_s, window_n, level)
    closes = closes[closes > opens[0]]
    if not closes.size:
        raise SimulationFailed("the window did not close")
    opened, closed = opens[0], closes[0]
    a_rises, b_rises = rising_edges(time_s, a, level), rising_edges(time_s, b, level)
    whole = cut = high = 0
    for start in a_rises:
        ends = b_rises[b_rises > start]
        if not ends.size:
            continue
        end = ends[0]
        if opened < start and end < closed:
            whole += 1
            high += sample_at(time_s, chop, start) > level
        elif start < opened < end or start < closed < end:
            cut += 1
    return {"pairs": whole, "cut": cut, "chop_high": int(high)}


# release sweep

def sweep_timing(offset_s):
    """Rises of b and the stop of the run for a release offset_s after a rise of b."""
    rise = SWEEP_RELEASE_S - offset_s
    first = rise if rise > SWEEP_RELEASE_S - SWEEP_NEAR_S else rise + PERIOD_S
    near = abs(first - SWEEP_RELEASE_S) < SWEEP_NEAR_S
    stop = first + (2 if near else 1) * PERIOD_S + SWEEP_MARGIN_S
    return rise + PERIOD_S * np.arange(-2, int((stop - rise) / PERIOD_S) + 2), stop


def sweep_deck(vdd, offsets_s):
    """One comparator copy on steady inputs, released at SWEEP_RELEASE_S with the inputs moved for
    each offset in turn; every run keeps the same mismatch draws."""
    ramp = f"{vdd} 0 {SWEEP_RELEASE_S - RAMP_S / 2:.6g} {RAMP_S:.4g} {RAMP_S:.4g} 1 2"
    timings = [sweep_timing(offset) for offset in offsets_s]
    shifts = {"a": -SPAN_S, "m": -SPAN_S / 2, "b": 0.0}
    points = lambda node, rises: edge_points(rises + shifts[node], vdd)
    body = "\n".join([f"vdd vdd 0 {vdd}", "vswap swap 0 dc 0", "vstrobe spc_strobe 0 dc 0",
                      f"vrst spc_rst 0 pulse({ramp})"]) + "\n"
    body += "".join(f"v{node} s_{node} 0 {pwl(points(node, timings[0][0]))}\n" for node in "amb") + drivers(0)
    body += "xspc0 a0 m0 b0 swap spc_rst spc_strobe out0 0 vdd 0 spc\nxcw_out0 out0 0 cparasitic c=5f\n"
    saved = ["v(b0)", "v(xspc0.clk_count)", "v(xspc0.cap_a)", "v(xspc0.cap_b)"]
    saved += [f"v(xspc0.{name})" for name in OPENED_STATE]
    runs = []
    for index, (rises, stop) in enumerate(timings):
        for node in "amb":
            runs.append(f"alter @v{node}[pwl] = [ {' '.join(f'{t:.6g} {v:.6g}' for t, v in points(node, rises))} ]")
        runs += [f"tran {SWEEP_STEP_S:.4g} {stop:.6g}", f"wrdata release{index}.txt {' '.join(saved)}"]
    return (body + ".control\nset num_threads=1\noption method=trap klu\n" + "\n".join(runs)
            + "\nrusage time\n.endc\n")


def release_reading(time_s, nodes, level, release_s):
    """What one release did: the internal release after the last fall of b, the window's opening
    after the last rise of b, the rises of b between them, the narrowest clk_count pulse from the
    release on, and the caps' spread and the flops' levels just after the opening."""
    released = rising_edges(time_s, nodes["rst_n"], level)
    released = released[released > release_s]
    opened = falling_edges(time_s, nodes["window_n"], level)
    opened = opened[opened > release_s]
    if not released.size or not opened.size or opened[0] < released[0]:
        raise SimulationFailed(f"no internal release and opening after the release at {release_s * 1e9:.4g} ns")
    released, opened = released[0], opened[0]
    falls = falling_edges(time_s, nodes["b"], level)
    rises = rising_edges(time_s, nodes["b"], level)
    if not rises.size:
        raise SimulationFailed("b did not rise")
    nearest = rises[np.argmin(np.abs(rises - release_s))]
    falls, rises = falls[falls < released], rises[rises < opened]
    if not falls.size or not rises.size:
        raise SimulationFailed("no edge of b ahead of the internal release or the opening")
    clock = np.sort(np.concatenate([rising_edges(time_s, nodes["clk_count"], level),
                                    falling_edges(time_s, nodes["clk_count"], level)]))
    clock = clock[clock > release_s]
    if clock.size < 2:
        raise SimulationFailed("clk_count did not move after the release")
    read_s = opened + SWEEP_READ_S
    return {"rise_offset_s": release_s - nearest, "release_lag_s": released - falls[-1], "open_lag_s": opened - rises[-1],
            "rises_between": int(np.sum(rises > released)), "latency_s": opened - release_s,
            "narrowest_s": float(np.diff(clock).min()),
            "spread_v": sample_at(time_s, nodes["cap_a"] - nodes["cap_b"], read_s),
            "state": {name: int(sample_at(time_s, nodes[name], read_s) > level) for name in OPENED_STATE}}


def release_sweep(folder, vdd, offsets_s=SWEEP_RELEASES_S):
    run_deck(folder, "spc_release", sweep_deck(vdd, offsets_s))
    names = ["b", "clk_count", "cap_a", "cap_b", *OPENED_STATE]
    readings = []
    for index in range(len(offsets_s)):
        time_s, waves = read_table(Path(folder) / f"release{index}.txt", len(names))
        readings.append(release_reading(time_s, dict(zip(names, waves.T)), vdd / 2, SWEEP_RELEASE_S))
    return readings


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
    windows = [c[f"window{o}"] for c in copies for o in (0, 1)]
    figures.update(report(
        window_pairs_min=min(w["pairs"] for w in windows), window_pairs_max=max(w["pairs"] for w in windows),
        window_cut_pairs=max(w["cut"] for w in windows),
        window_chop_high_min=min(w["chop_high"] for w in windows),
        window_chop_high_max=max(w["chop_high"] for w in windows)))
    return figures


def sweep_summary(readings, gain_mv_per_ps):
    """A line for each release and the sweep's figures. A release misses when the window does not
    open at the first rise of b after the internal release or a flop is not where the first
    count puts it."""
    misses = 0
    for reading in readings:
        wrong = [name for name, level in OPENED_STATE.items() if reading["state"][name] != level]
        if reading["rises_between"] != 1:
            wrong.append(f"{reading['rises_between']} rises of b before the opening")
        misses += bool(wrong)
        print(f"release {reading['rise_offset_s'] * 1e9:+.2f} ns from a rise of b: internal release "
              f"{reading['release_lag_s'] * 1e12:.0f} ps after a fall of b, window open "
              f"{reading['latency_s'] / PERIOD_S:.2f} periods later and {reading['open_lag_s'] * 1e12:.0f} ps "
              f"after a rise of b, narrowest clk_count pulse {reading['narrowest_s'] * 1e12:.0f} ps, "
              f"spread {reading['spread_v'] * 1e6:+.1f} uV, {'; '.join(wrong) or 'state as expected'}", flush=True)
    spreads = np.array([r["spread_v"] for r in readings])
    periods = np.array([r["latency_s"] for r in readings]) / PERIOD_S
    return report(
        release_sweep_points=len(readings), release_misses=misses,
        release_lag_min_ps=min(r["release_lag_s"] for r in readings) * 1e12,
        release_lag_max_ps=max(r["release_lag_s"] for r in readings) * 1e12,
        release_open_lag_min_ps=min(r["open_lag_s"] for r in readings) * 1e12,
        release_open_lag_max_ps=max(r["open_lag_s"] for r in readings) * 1e12,
        release_periods_min=periods.min(), release_periods_max=periods.max(),
        release_clock_pulse_min_ps=min(r["narrowest_s"] for r in readings) * 1e12,
        release_spread_range_uv=np.ptp(spreads) * 1e6,
        release_offset_spread_ps=np.ptp(spreads) * 1e3 / gain_mv_per_ps)


def run(folder, vdd, copies=COPIES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = comparator_offsets(folder, vdd, copies)
    common_v = float(np.mean([c["common0_v"] for c in found]))
    figures = summary(found, latch_offsets(folder, vdd, common_v))
    figures.update(sweep_summary(release_sweep(folder, vdd), figures["gain_mv_per_ps"]))
    return figures


if __name__ == "__main__":
    run(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
