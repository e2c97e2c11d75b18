"""mux32's clock switch with clk_ref stopped and from the logic's reset: clk_out against clk_bypass."""

import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from whitap import mux
from whitap.sim import ROOT, SimulationFailed, read_table, rising_edges, run_deck

PERIOD_S = 2.5e-9
LSB_S = PERIOD_S / 32
CLOCK_EDGE_S = 60e-12
PHASE_EDGE_S = 80e-12
LOAD_F = 100e-15
MAX_STEP_S = PERIOD_S / 50

# line stand-in
LINE_DELAY_S = 0.4e-9
LINE_START_S = 2e-9
# Only the taps that the bench selects carry edges and the others rest low. 32 moving taps put a
# breakpoint every 20 ps into the run, and the stretches with the line running then cost 174
# time points a simulated ns against 26 with it still (tt, 1032 ns in 845 s); what the other 31
# taps add is the charge they couple through the tree's open switches.

# logic timing
LOGIC_CYCLE_S = 10e-9
SWITCH_WAIT_S = 4 * LOGIC_CYCLE_S
RAMP_S = 20e-9
# back in tree mode: bypass clears this long after WAKE, and the clock stops no sooner than
# TREE_RUN_S after WAKE, once the switch has handed the output to the tree
BYPASS_CLEAR_S = 10e-9
TREE_RUN_S = 22e-9

# judging
# The switch needs two falls of each side's clock to hand over, so five clk_bypass cycles
# after the later of bypass and the restart are left to it. With the line stopped, pd clears the
# tree side only once it has been high for mux32's wait (about 27 ns, 42 at ss), so the count
# starts no earlier than PD_RELEASE_S after pd.
ALLOW_CYCLES = 5
PD_RELEASE_S = 45e-9
FOLLOW_CYCLES = 10

SAVED = ["clk", "clk_out", "pd", "bypass", "xmux.tree", "xmux.tree_hold", "xmux.tree_enable", "xmux.bypass_hold",
         "xmux.bypass_enable", "xmux.tree_clear_n", "xmux.bypass_clear_n", "xmux.select_clear_n"]


@dataclass
class Stop:
    """One stop of clk_ref in tree mode: bypass comes bypass_s after the stop, pd SWITCH_WAIT_S later, and the
    clock restarts restart_s after pd (negative: before it)."""
    code: int
    high: bool
    bypass_s: float
    restart_s: float


STOPS = [
    Stop(code=0, high=False, bypass_s=45e-9, restart_s=2.1e-9),
    Stop(code=21, high=True, bypass_s=45e-9, restart_s=0.35e-9),
    Stop(code=13, high=True, bypass_s=-1.3 * PERIOD_S, restart_s=1.0e-9),
    Stop(code=31, high=False, bypass_s=0.3 * PERIOD_S, restart_s=-3.0e-9),
    Stop(code=7, high=True, bypass_s=0.45 * PERIOD_S, restart_s=5.3e-9),
]


# schedule

class Schedule:
    """Clock runs, logic pin changes and the windows that are judged, in time order."""

    def __init__(self):
        self.runs = []
        self.codes = {0}
        self.stops = []
        self.pins = {"pd": [(0.0, 1)], "bypass": [(0.0, 0)], **{f"sel{bit}": [(0.0, 0)] for bit in range(5)}}
        self.windows = []

    def set(self, at_s, pin, level):
        self.pins[pin].append((at_s, level))

    def select(self, at_s, code):
        for bit in range(5):
            self.set(at_s, f"sel{bit}", mux.gray(code) >> bit & 1)

    def level(self, pin, at_s):
        return [level for when, level in self.pins[pin] if when <= at_s][-1]


def clock_edges(runs):
    """(time, level) of clk_ref: each run (start, stop) rises at start + k T and falls half a period later, before stop."""
    edges = []
    for start, stop in runs:
        for k in range(int(np.ceil((stop - start) / PERIOD_S)) + 1):
            for offset, level in ((0.0, 1), (PERIOD_S / 2, 0)):
                at = start + k * PERIOD_S + offset
                if at < stop:
                    edges.append((at, level))
    return sorted(edges)


def powered(schedule, at_s):
    """Whether an edge entering the line at at_s passes: pd low, and LINE_START_S since pd fell."""
    if schedule.level("pd", at_s):
        return False
    fall = max(when for when, level in schedule.pins["pd"] if when <= at_s and level == 0)
    return at_s >= fall + LINE_START_S


def line_input(schedule, edges):
    """Transitions of the line's input: clk_ref while powered, its level caught up when power returns."""
    resumes = [when + LINE_START_S for when, level in schedule.pins["pd"] if level == 0 and when > 0]
    level, result = 0, []
    events = sorted([(at, new, "clock") for at, new in edges] + [(at, None, "resume") for at in resumes])
    clock_level = 0
    clock_times = np.array([at for at, _ in edges])
    for at, new, kind in events:
        if kind == "clock":
            clock_level = new
        elif np.any((clock_times > at) & (clock_times < at + 3 * PHASE_EDGE_S)):
            continue
        if powered(schedule, at) and clock_level != level:
            level = clock_level
            result.append((at, level))
    return result


def pwl(transitions, high_v, edge_s, ramp_s=None):
    """PWL points of a logic waveform from (time, level) changes, each change edge_s long.

    A change at time 0 sets the starting level. With ramp_s the levels follow a supply that
    ramps from 0 over ramp_s.
    """
    level = transitions[0][1] if transitions and transitions[0][0] == 0 else 0
    points = [(0.0, level)]
    for at, new in transitions:
        if new == level:
            continue
        if at <= points[-1][0]:
            raise ValueError(f"a change at {at * 1e9:.3f} ns comes before the last one ended")
        points += [(at, level), (at + edge_s, new)]
        level = new
    if ramp_s:
        if points[-1][0] < ramp_s:
            points.append((ramp_s, points[-1][1]))
        inside = [point for point in points if point[0] < ramp_s]
        held = [(ramp_s, inside[-1][1])] if not any(t == ramp_s for t, _ in points) else []
        points = sorted(inside + held + [point for point in points if point[0] >= ramp_s])
        return " ".join(f"{t:.12g} {v * high_v * min(1.0, t / ramp_s):.6g}" for t, v in points)
    return " ".join(f"{t:.12g} {v * high_v:.6g}" for t, v in points)


def wrapped(text, words=16):
    """A long value list on continuation lines."""
    parts = text.split()
    return "\n+ ".join(" ".join(parts[i:i + words]) for i in range(0, len(parts), words))


def plan(vdd):
    """The power-up case, then each stop of STOPS, as one schedule."""
    schedule = Schedule()

    # from the logic's reset with bypass asked: RESET, one cycle of WAKE, BYPASS and pd 40 ns later
    clock_on = 25e-9
    wake = 50e-9
    schedule.set(wake, "pd", 0)
    schedule.set(wake + LOGIC_CYCLE_S, "bypass", 1)
    schedule.set(wake + LOGIC_CYCLE_S + SWITCH_WAIT_S, "pd", 1)
    start = clock_on
    end = wake + LOGIC_CYCLE_S + SWITCH_WAIT_S + 60e-9
    schedule.windows.append(("reset", RAMP_S, wake + LOGIC_CYCLE_S, end))

    for stop in STOPS:
        # back to tree mode as a leave of BYPASS does: WAKE behind the switch, then bypass cleared
        wake = end + 0.37e-9
        schedule.set(wake, "pd", 0)
        schedule.select(wake + 1e-9, stop.code)
        schedule.codes.add(stop.code)
        schedule.set(wake + BYPASS_CLEAR_S, "bypass", 0)

        # stop in tree mode
        last_rise = start + np.ceil((wake + TREE_RUN_S - start) / PERIOD_S) * PERIOD_S
        stop_at = last_rise + (0.25 if stop.high else 0.75) * PERIOD_S
        schedule.runs.append((start, stop_at))
        schedule.stops.append((f"code {stop.code}", stop_at))
        bypass_at = stop_at + stop.bypass_s
        pd_at = bypass_at + SWITCH_WAIT_S
        schedule.set(bypass_at, "bypass", 1)
        schedule.set(pd_at, "pd", 1)

        # restart on the level the clock stopped at, so the first edge is a whole one
        restart = pd_at + stop.restart_s
        start = restart - (PERIOD_S / 2 if stop.high else 0.0)
        follow_from = max(bypass_at, restart, pd_at + PD_RELEASE_S)
        end = follow_from + (ALLOW_CYCLES + FOLLOW_CYCLES) * PERIOD_S
        name = f"code {stop.code}, stopped {'high' if stop.high else 'low'}"
        schedule.windows.append((name, stop_at, follow_from, end))
    schedule.runs.append((start, end + PERIOD_S))
    return schedule, end + 2 * PERIOD_S


# deck

def deck_body(vdd, schedule):
    edges = clock_edges(schedule.runs)
    line = line_input(schedule, edges)
    lines = ["* supply ramp and clk_ref",
             f"vsupply vdd 0 pwl(0 0 {RAMP_S:.6g} {vdd})",
             f"vclk clk_src 0 pwl({wrapped(pwl(edges, vdd, CLOCK_EDGE_S))})",
             "rclk clk_src clk_pin 50",
             "cpad clk_pin 0 50f",
             "xrx clk_pin clk vdd 0 rx",
             mux.gate_load(ROOT / "circuits/interp.spice", "interp", "clk", "clk", "interp_load"),
             "* phase nodes, each through its own mux tap",
             f'.include "{ROOT / "circuits/matrix.spice"}"']
    for k in range(32):
        delayed = [(at + LINE_DELAY_S + k * LSB_S, level) for at, level in line]
        source = f"pwl({wrapped(pwl(delayed, vdd, PHASE_EDGE_S))})" if k in schedule.codes else "0"
        lines += [f"vph{k} ph{k} 0 {source}",
                  f"xmt{k} ph{k} mtap{k} vdd 0 matrix_tap",
                  f"xmw{k} mtap{k} 0 cparasitic c=5f"]
    lines.append("* logic pins behind 2 kohm and 10 fF")
    for pin, changes in schedule.pins.items():
        lines += [f"vset_{pin} set_{pin} 0 pwl({wrapped(pwl(changes, vdd, 20e-12, ramp_s=RAMP_S if pin == 'pd' else None))})",
                  f"rset_{pin} set_{pin} {pin} 2k", f"cset_{pin} {pin} 0 10f"]
    taps = " ".join(f"mtap{k}" for k in range(32))
    lines += [f"xmux {taps} clk sel0 sel1 sel2 sel3 sel4 bypass pd mux_out vdd 0 mux32",
              "xobuf mux_out clk_out vdd 0 obuf",
              f"cload clk_out 0 {LOAD_F:.4g}"]
    return "\n".join(lines)


def control(stop_s):
    vectors = " ".join(f"v({node})" for node in SAVED)
    return (".control\nset num_threads=1\noption method=trap klu\n"
            f"save {vectors}\ntran 10p {stop_s:.6g} 0 {MAX_STEP_S:.4g}\n"
            f"wrdata switch_waves.txt {vectors}\nrusage all\n.endc\n")


# measurement

def follow(time_s, clock, output, vdd, from_s, end_s, period_s=PERIOD_S, allow_cycles=ALLOW_CYCLES):
    """How clk_out follows clk_bypass in [from_s, end_s): (cycles before the first one shown, cycles missing).

    A clk_bypass rise is shown when clk_out rises within half a period after it. Every rise from
    allow_cycles periods after from_s on must be shown.
    """
    rises = rising_edges(time_s, np.asarray(clock), vdd / 2)
    rises = rises[(rises >= from_s) & (rises < end_s - period_s)]
    if len(rises) < allow_cycles + 2:
        raise SimulationFailed(f"clk_bypass rose {len(rises)} times from {from_s * 1e9:.2f} ns, too few to judge")
    shown_at = rising_edges(time_s, np.asarray(output), vdd / 2)
    shown = np.array([np.any((shown_at > rise) & (shown_at < rise + period_s / 2)) for rise in rises])
    first = int(np.argmax(shown)) if shown.any() else len(rises)
    judged = rises >= from_s + allow_cycles * period_s
    return first, int(np.count_nonzero(~shown & judged))


def judge(time_s, waves, vdd, windows):
    """Figures of every window: narrowest clk_out pulse from its start, cycles before clk_out follows, cycles missing."""
    clock, output = waves[:, SAVED.index("clk")], waves[:, SAVED.index("clk_out")]
    rows = []
    for name, start_s, from_s, end_s in windows:
        if time_s[-1] < end_s:
            raise SimulationFailed(f"the run ended at {time_s[-1] * 1e9:.1f} ns, before the window {name} ended")
        inside = (time_s >= start_s) & (time_s <= end_s)
        narrowest = mux.narrowest_pulse(time_s[inside], output[inside], vdd)
        runts = mux.partial_runts(time_s[inside], output[inside], vdd)
        latency, missing = follow(time_s, clock, output, vdd, from_s, end_s)
        rows.append({"name": name, "min_pulse_ps": narrowest * 1e12, "partial_runts": runts,
                     "latency_cycles": latency, "missing_cycles": missing})
    return rows


def check_tree_mode(time_s, waves, vdd, stops):
    """Each stop must find the output on the tree: tree_enable high and bypass_enable low."""
    tree = waves[:, SAVED.index("xmux.tree_enable")]
    bypass = waves[:, SAVED.index("xmux.bypass_enable")]
    for name, at_s in stops:
        index = int(np.searchsorted(time_s, at_s))
        if index >= len(time_s):
            raise SimulationFailed(f"the run ended before the stop at {name}")
        if tree[index] < 0.8 * vdd or bypass[index] > 0.2 * vdd:
            raise SimulationFailed(f"at the stop of {name} ({at_s * 1e9:.1f} ns) the output is not on the tree: "
                                   f"tree_enable {tree[index]:.2f} V, bypass_enable {bypass[index]:.2f} V")


def run_effort(text):
    match = re.search(r"(?m)^Total analysis time \(seconds\) = ([\d.]+)", text)
    if not match:
        raise SimulationFailed("rusage printed no analysis time")
    return float(match.group(1))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.monotonic()
    schedule, stop_s = plan(vdd)
    text = run_deck(folder, "switch", deck_body(vdd, schedule) + "\n" + control(stop_s))
    time_s, waves = read_table(folder / "switch_waves.txt", len(SAVED))
    check_tree_mode(time_s, waves, vdd, schedule.stops)
    rows = judge(time_s, waves, vdd, schedule.windows)
    for row in rows:
        sys.stderr.write(f"{row['name']}: narrowest {row['min_pulse_ps']:.0f} ps, partial runts {row['partial_runts']}, "
                         f"follows after {row['latency_cycles']} cycles, missing {row['missing_cycles']}\n")
    figures = {
        "min_pulse_ps": min(row["min_pulse_ps"] for row in rows),
        "partial_runts": sum(row["partial_runts"] for row in rows),
        "missing_cycles": sum(row["missing_cycles"] for row in rows),
        "latency_cycles_max": max(row["latency_cycles"] for row in rows),
        "windows": len(rows),
        "sim_ns": stop_s * 1e9,
        "analysis_s": run_effort(text),
        "wall_s": time.monotonic() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError, OSError) as failure:
        sys.stderr.write(f"switch bench failed: {failure}\n")
        sys.exit(1)
