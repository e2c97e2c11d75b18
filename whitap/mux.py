"""Select mux and output buffer on the line's own tap waveforms: duty at every code and the narrowest pulse."""

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from whitap import lockpoint, spacing
from whitap.sim import ROOT, SimulationFailed, falling_edges, rising_edges

PERIOD_S = 2.5e-9
CODES = 32

# line run
LINE_CYCLES = 8
LINE_MORE_CYCLES = 2
LINE_CYCLE_LIMIT = 20
PERIODIC_S = 1e-12

# mux run
# The output edges need the 25 ps step ceiling: at 35 ps the narrowest pulse moved by 1.6 ps.
STEP_S = 25e-12
MAX_STEP_S = 25e-12
SETTLE_CYCLES = 8
BYPASS_ON_CYCLES = 3
BYPASS_OFF_CYCLES = 4
TAIL_CYCLES = 3
REPLAY_OFF_CYCLES = 3
LOAD_F = 100e-15

# replay plan
REPLAY_SETTLE_CYCLES = 4
STEP_CYCLES = {1: 1, -1: 2}
REPLAY_TAIL_CYCLES = 2
SKEW_STEPS = ((0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 0))
SKEW_S = 25e-12
SKEW_LEAD_S = 50e-12

# pulse attribution
LEAD_S = 0.1e-9
QUARTER = 0.25

SELECT_NODES = [f"xmux.select{bit}" for bit in range(5)]
STATE_NODES = ["clk_out", *SELECT_NODES, "xmux.tree_enable", "xmux.bypass_enable"]
SEL_PINS = [f"sel{bit}" for bit in range(5)]
DRIVEN_PINS = [*SEL_PINS, "bypass"]
REPLAY_NODES = [*STATE_NODES, "xmux.sample_clock", "xmux.bypass_clock_n", *SEL_PINS]
TREE_ENABLE, BYPASS_ENABLE = 6, 7
SAMPLE_CLOCK, BYPASS_CLOCK = len(STATE_NODES), len(STATE_NODES) + 1


# netlist helpers

def subckt_lines(text, name):
    """Device lines of one subcircuit, continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    inside, lines = False, []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == name
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif head.startswith(".ends"):
            if inside:
                return ports, lines
            inside = False
        elif inside:
            lines.append(words)
    raise SimulationFailed(f"subcircuit {name} not found")


def gate_load(path, subckt, port, driver, prefix):
    """Copies of the kit MOS devices of subckt gated by port, driven from driver.

    Their drains keep their own nets (renamed with prefix), so an inverter stays an inverter and
    rx sees their gate load as in dll_core.
    """
    ports, lines = subckt_lines(Path(path).read_text(errors="replace"), subckt)
    if port not in ports:
        raise SimulationFailed(f"{subckt} has no port {port}")

    def net(name):
        name = name.lower()
        if name in ("vdd", "vss"):
            return {"vdd": "vdd", "vss": "0"}[name]
        return driver if name == port else f"{prefix}_{name}"

    copies = []
    for words in lines:
        if len(words) > 5 and words[5].lower().startswith("sg13_lv_") and words[2].lower() == port:
            copies.append(" ".join([f"{words[0]}_{prefix}", *map(net, words[1:5]), *words[5:]]))
    if not copies:
        raise SimulationFailed(f"no device of {subckt} is gated by {port}")
    return "\n".join(copies) + "\n"


def rx_devices(netlist):
    """ngspice names of the kit devices inside xrx, from the corner's netlist."""
    _, lines = subckt_lines(Path(netlist).read_text(errors="replace"), "rx")
    names = [f"n.xrx.{words[0].lower()}.n{words[5].lower()}" for words in lines
             if len(words) > 5 and words[5].lower().startswith("sg13_lv_")]
    if not names:
        raise SimulationFailed("rx has no kit devices in the netlist")
    return names


def mismatch_prints(devices):
    return [f"print @{device}[{name}]" for device in devices for name in ("delvto", "factuo")]


def read_prints(text, devices):
    values = {}
    for device in devices:
        for name in ("delvto", "factuo"):
            match = re.search(rf"(?m)^@{re.escape(device)}\[{name}\]\s*=\s*(\S+)", text)
            if not match:
                raise SimulationFailed(f"{device}[{name}] was not printed")
            values[(device, name)] = float(match.group(1))
    return values


# line run: the phase nodes at the locked control

def one_period(time_s, wave, start_s, period_s):
    """The samples of [start, start + period], with both ends interpolated, on a time axis from 0."""
    inside = (time_s > start_s) & (time_s < start_s + period_s)
    ends = np.interp([start_s, start_s + period_s], time_s, wave)
    return (np.concatenate([[0.0], time_s[inside] - start_s, [period_s]]),
            np.concatenate([[ends[0]], wave[inside], [ends[1]]]))


def last_edges(time_s, wave, level, period_s):
    """Mean rising and falling phase (mod period) of the last two periods, and how far they moved in two periods."""
    found = []
    for edges in (rising_edges(time_s, wave, level), falling_edges(time_s, wave, level)):
        if len(edges) < 4:
            raise SimulationFailed("a phase node made fewer than four edges of each kind")
        found.append((float(np.mod(np.mean(edges[-2:] - [period_s, 0]), period_s)),
                      abs(edges[-2] - edges[-4] - 2 * period_s) + abs(edges[-1] - edges[-3] - 2 * period_s)))
    (rise, rise_moved), (fall, fall_moved) = found
    return rise, fall, max(rise_moved, fall_moved) / 2


def two_periods(time_s, wave, start_s, period_s):
    """The mean of the periods from start and from start + period, on the union of their time points."""
    first = one_period(time_s, wave, start_s, period_s)
    second = one_period(time_s, wave, start_s + period_s, period_s)
    grid = np.unique(np.round(np.concatenate([first[0], second[0]]), 14))
    return grid, (np.interp(grid, *first) + np.interp(grid, *second)) / 2


def record_phases(folder, vdd, band, vctrl, extra, period_s=PERIOD_S):
    """Phases 0 to 31 over one steady period of the line at its locked control.

    The deck is the one the band and lock searches ran, rx's bypass load (extra) included. The
    starving bias settles over several periods after the operating point, so the run goes on until
    no edge moves by more than PERIODIC_S a period. The rising edges of a line run can alternate by
    a few ps from one period to the next, so the recorded period is the mean of the last two.
    """
    nodes = [f"v(xmatrix.ph{k})" for k in range(CODES)]
    devices = rx_devices(os.environ["SIGNOFF_NETLIST"])
    with lockpoint.LineSession(folder, "mux_line", vdd, period_s, extra=extra, saved=nodes[1:]) as session:
        rx_values = read_prints(session.command(*mismatch_prints(devices)), devices)
        session.set_band(band)
        session.set_vctrl(vctrl)
        cycles = LINE_CYCLES
        while True:
            session.run_to(cycles * period_s + 10e-12)
            time_s, waves = session.waves(nodes)
            edges = np.array([last_edges(time_s, waves[:, k], vdd / 2, period_s) for k in range(CODES)])
            if edges[:, 2].max() < PERIODIC_S:
                break
            if cycles >= LINE_CYCLE_LIMIT:
                raise SimulationFailed(f"the phase edges still move by {edges[:, 2].max() * 1e12:.2f} ps a "
                                       f"period after {cycles} periods")
            cycles += LINE_MORE_CYCLES
    start = (cycles - 2) * period_s
    phases = [two_periods(time_s, waves[:, k], start, period_s) for k in range(CODES)]
    return phases, edges[:, :2], rx_values


def write_pwl(folder, phases):
    paths = []
    for k, (time_s, volts) in enumerate(phases):
        path = Path(folder) / f"phase{k}.pwl"
        np.savetxt(path, np.column_stack([time_s, volts]), fmt=["%.9e", "%.6e"])
        paths.append(path)
    return paths


def read_pwl(path):
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) < 4 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationFailed(f"{path.name} is not a time and voltage table rising in time")
    return data[:, 0], data[:, 1]


def phase_edges(time_s, volts, level, period_s):
    """First rise and fall (mod period) of one recorded period, read on two copies so an edge at the seam counts."""
    time_s = np.concatenate([time_s, np.asarray(time_s[1:]) + period_s])
    volts = np.concatenate([volts, volts[1:]])
    edges = [rising_edges(time_s, volts, level), falling_edges(time_s, volts, level)]
    if not len(edges[0]) or not len(edges[1]):
        raise SimulationFailed("a recorded phase does not cross vdd/2 both ways")
    return float(np.mod(edges[0][0], period_s)), float(np.mod(edges[1][0], period_s))


def duty_of(rise_s, fall_s, period_s):
    """High share of one period from the rising and falling crossing phases, in percent."""
    return 100 * np.mod(fall_s - rise_s, period_s) / period_s


# select walk

def gray(code):
    return code ^ (code >> 1)


def walk_plan(codes=CODES):
    """(code, bypass) for each output cycle of the reference plan, in the order the logic would set them.

    Every code is entered and left through the bypass switch, with the Gray step made while the
    bypass clock is out. Then the select walks up through every code and down again, one step an
    output cycle, wrap-around steps included.
    """
    plan = [(0, 0)] * SETTLE_CYCLES
    for code in range(codes):
        after = (code + 1) % codes
        plan += [(code, 1)] + [(after, 1)] * (BYPASS_ON_CYCLES - 1) + [(after, 0)] * BYPASS_OFF_CYCLES
    plan += [(code, 0) for code in [*range(1, codes), 0, codes - 1, *range(codes - 2, -1, -1)]]
    return plan + [(0, 0)] * TAIL_CYCLES


def skew_delays(order):
    """Delay of each sel bit in a skewed step: bit 0 first for order 1, bit 4 first for order -1."""
    return tuple(SKEW_S * (bit if order > 0 else 4 - bit) for bit in range(5))


def replay_plan(up_trips, down_trips, skew_steps=SKEW_STEPS, codes=CODES):
    """(code, bypass) for each output cycle, the skewed steps as {plan index: bit delays}, and where the down walk starts.

    The select walks up from 0 through every code back to 0, one step an output cycle, then down
    the same way, one step every STEP_CYCLES[-1] cycles, so every code shows a settled pulse. At a
    code of up_trips the walk makes a bypass round trip: bypass is asked, the select steps back one
    code while the bypass clock is out, the tree returns there, and the walk makes its last step
    again. down_trips do the same on the way down. A step in skew_steps (either
    way) changes its bit near the sampling edge and holds for a second cycle, so a late sample has
    settled before the next step.
    """
    plan = [(0, 0)] * REPLAY_SETTLE_CYCLES
    skewed = {}
    pairs = {frozenset(step) for step in skew_steps}
    for direction, trips in ((1, up_trips), (-1, down_trips)):
        code = 0
        turn = len(plan)
        for _ in range(codes):
            after = (code + direction) % codes
            if frozenset((code, after)) in pairs:
                skewed[len(plan)] = skew_delays(direction)
            plan += [(after, 0)] * max(STEP_CYCLES[direction], 2 if frozenset((code, after)) in pairs else 1)
            code = after
            if code in trips:
                back = (code - direction) % codes
                plan += [(code, 1)] + [(back, 1)] * (BYPASS_ON_CYCLES - 1) + [(back, 0)] * REPLAY_OFF_CYCLES
                plan.append((code, 0))
    return plan + [(0, 0)] * REPLAY_TAIL_CYCLES, skewed, turn


def plan_trips(plan):
    """Codes at which the plan hands the tree over to the bypass clock, and codes at which it takes it back."""
    exits = {before for (before, asked_before), (_, asked) in zip(plan, plan[1:]) if asked and not asked_before}
    entries = {code for (_, asked_before), (code, asked) in zip(plan, plan[1:]) if asked_before and not asked}
    return sorted(exits), sorted(entries)


def wrapped(time_s, period_s=PERIOD_S):
    """Time folded into [-period/2, period/2)."""
    return np.mod(np.asarray(time_s, dtype=float) + period_s / 2, period_s) - period_s / 2


def spread_trip(sample_s, bypass_s, period_s=PERIOD_S, codes=CODES):
    """Exit code of the up walk's round trip, half a period away from the bypass clock.

    The exit is the code whose sampling edge comes about half a period after the bypass side's
    flip-flop clock, so both hand-overs of this trip have about T/2 of margin.
    """
    sample_s = np.asarray(sample_s, dtype=float)
    if sample_s.shape != (codes,) or not np.all(np.isfinite(sample_s)) or not np.isfinite(bypass_s):
        raise SimulationFailed(f"trip codes need {codes} finite sampling phases")
    return int(np.argmin(np.abs(wrapped(sample_s - bypass_s - period_s / 2, period_s))))


def hazard_trips(sample_s, bypass_s, exit_delay_s, entry_delay_s, period_s=PERIOD_S, codes=CODES):
    """Exit codes of the down walk's round trips, one at each of the clock switch's closest races.

    Leaving the tree, tree_enable falls exit_delay_s after the sampling edge and the bypass side
    samples it on its own clock, so the exit is the code that brings the two closest. Coming back,
    bypass_enable falls entry_delay_s after the bypass clock and the tree side samples it on the
    sampling edge, so the entry is the code whose edge comes closest to that fall. A down trip
    leaves at c and comes back at c + 1.
    """
    sample_s = np.asarray(sample_s, dtype=float)
    exit_code = int(np.argmin(np.abs(wrapped(sample_s + exit_delay_s - bypass_s, period_s))))
    entry_code = int(np.argmin(np.abs(wrapped(sample_s - bypass_s - entry_delay_s, period_s))))
    return {exit_code, (entry_code - 1) % codes}


def switch_delays(time_s, waves, vdd):
    """Mean delay of tree_enable's fall after the sampling edge and of bypass_enable's fall after the bypass clock."""
    sample = rising_edges(time_s, waves[:, SAMPLE_CLOCK], vdd / 2)
    bypass = rising_edges(time_s, waves[:, BYPASS_CLOCK], vdd / 2)
    found = []
    for column, clock in ((TREE_ENABLE, sample), (BYPASS_ENABLE, bypass)):
        delays = [fall - clock[clock < fall][-1] for fall in falling_edges(time_s, waves[:, column], vdd / 2)
                  if fall > time_s[0] + 2 * PERIOD_S and np.any(clock < fall)]
        if not delays:
            raise SimulationFailed("the first round trip made no hand-over to time the clock switch by")
        found.append(float(np.mean(delays)))
    return tuple(found)


def race_margins(time_s, waves, vdd, start_s):
    """Closest approach of each hand-over's enable fall to the other side's sampling clock, over the run.

    exit: bypass clock rise less tree_enable fall; entry: sampling edge less bypass_enable fall.
    """
    sample = rising_edges(time_s, waves[:, SAMPLE_CLOCK], vdd / 2)
    bypass = rising_edges(time_s, waves[:, BYPASS_CLOCK], vdd / 2)
    margins = []
    for column, clock in ((TREE_ENABLE, bypass), (BYPASS_ENABLE, sample)):
        falls = falling_edges(time_s, waves[:, column], vdd / 2)
        gaps = [clock[np.argmin(np.abs(clock - fall))] - fall for fall in falls[falls >= start_s]]
        margins.append(min(gaps, key=abs) if gaps else np.nan)
    return tuple(margins)


def sample_edges(plan, edges_s, period_s=PERIOD_S):
    """Estimated sampling edges, one a cycle, from each code's edge phase in edges_s; the tree shows the plan two edges late."""
    def next_fall(code, after_s):
        fall = edges_s[code]
        return fall + np.ceil((after_s - fall) / period_s) * period_s

    edges = [next_fall(plan[0][0], period_s)]
    edges.append(next_fall(plan[0][0], edges[0] + period_s / 2))
    for code, _ in plan[:-1]:
        edges.append(next_fall(code, edges[-1] + period_s / 2))
    return np.array(edges)


def skewed_changes(plan, edges_s, skewed, lead_s=SKEW_LEAD_S):
    """(time, pin) of the bit that changes in each skewed step.

    The bit changes lead_s before the step's sampling edge plus its own delay, so the five delays
    straddle the edge.
    """
    changes = []
    for index, delays in sorted(skewed.items()):
        (code, bypass), (before, bypass_before) = plan[index], plan[index - 1]
        moved = gray(code) ^ gray(before)
        if bypass != bypass_before or moved == 0 or moved & (moved - 1):
            raise ValueError(f"plan step {index} from {before} to {code} is not one Gray step")
        bit = moved.bit_length() - 1
        changes.append((float(edges_s[index] - lead_s + delays[bit]), f"sel{bit}"))
    return changes


def select_events(plan, edges_s, skewed=None):
    """(time, pin, level) for each change of sel0..sel4 and bypass, in time order.

    A change comes halfway between the sampling edges around it, apart from the skewed steps.
    """
    skewed = skewed or {}
    early = dict(zip(sorted(skewed), skewed_changes(plan, edges_s, skewed)))
    events = []
    for index in range(1, len(plan)):
        (code, bypass), (before, bypass_before) = plan[index], plan[index - 1]
        middle = (edges_s[index - 1] + edges_s[index]) / 2
        for bit in range(5):
            level = gray(code) >> bit & 1
            if level != gray(before) >> bit & 1:
                events.append((early[index][0] if index in early else float(middle), f"sel{bit}", level))
        if bypass != bypass_before:
            events.append((float(middle), "bypass", bypass))
    return sorted(events)


# replay run

def phase_source(k, time_s, volts, period_s):
    pairs = [f"{t:.9g}, {v:.5g}" for t, v in zip(time_s, volts)]
    rows = [", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    body = ",\n+ ".join(rows)
    return f"bph{k} ph{k} 0 v = pwl(time - {period_s:.6g} * floor(time / {period_s:.6g}),\n+ {body})\n"


def line_extra(netlist):
    """mux32's clk_bypass input on rx's output, for the line deck that records the phases."""
    return gate_load(netlist, "mux32", "clk_bypass", "clk", "bypass_load")


def replay_body(vdd, phases, period_s, duty):
    taps = " ".join(f"mtap{k}" for k in range(CODES))
    lines = [f'.include "{ROOT / "circuits/matrix.spice"}"',
             lockpoint.clock_source(vdd, period_s, duty),
             "* rx first, so it draws the same mismatch as in the line run",
             "xrx clk_pin clk vdd 0 rx",
             gate_load(ROOT / "circuits/interp.spice", "interp", "clk", "clk", "interp_load")]
    lines.append("* phase nodes replayed from the line run, each through its own mux tap")
    for k, (time_s, volts) in enumerate(phases):
        lines.append(phase_source(k, time_s, volts, period_s))
        lines.append(f"xmt{k} ph{k} mtap{k} vdd 0 matrix_tap")
        lines.append(f"xmw{k} mtap{k} 0 cparasitic c=5f")
    lines += [f"xmux {taps} clk sel0 sel1 sel2 sel3 sel4 bypass 0 mux_out vdd 0 mux32",
              "xobuf mux_out clk_out vdd 0 obuf",
              f"cload clk_out 0 {LOAD_F:.4g}",
              lockpoint.code_drivers(DRIVEN_PINS)]
    return "\n".join(lines)


def check_phases(phases, vdd, period_s):
    """The 32 recorded periods as float arrays, each from 0 to period_s and crossing vdd/2 both ways."""
    if len(phases) != CODES:
        raise SimulationFailed(f"the replay needs {CODES} phase waveforms, not {len(phases)}")
    checked = []
    for k, (time_s, volts) in enumerate(phases):
        time_s, volts = np.asarray(time_s, dtype=float), np.asarray(volts, dtype=float)
        if (time_s.ndim != 1 or time_s.shape != volts.shape or len(time_s) < 4
                or not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(volts))) or np.any(np.diff(time_s) <= 0)):
            raise SimulationFailed(f"phase {k} is not a time and voltage table rising in time")
        if abs(time_s[0]) > 1e-15 or abs(time_s[-1] - period_s) > 1e-15:
            raise SimulationFailed(f"phase {k} does not span one period from 0")
        phase_edges(time_s, volts, vdd / 2, period_s)
        checked.append((time_s, volts))
    return checked


class ReplaySession(lockpoint.Session):
    """The replay deck in pipe mode, so each select change is made at its own time."""

    def run_to(self, stop_s):
        # Unlike the line session this reads nothing back at each stop, because the run makes one
        # stop a select change and the saved vectors grow with it; the end is checked once.
        if stop_s <= self.time_s:
            raise ValueError(f"{self.name}: run_to {stop_s:.4g} s is not after {self.time_s:.4g} s")
        fresh = self.time_s == 0
        go = f"tran {self.step_s:.4g} {lockpoint.RUN_LIMIT_S:.4g} 0 {MAX_STEP_S:.4g}" if fresh else "resume"
        self.command("delete all", self.save_line(), f"stop when time > {stop_s:.12g}", go)
        self.time_s = stop_s


def calibrate(time_s, waves, phases, vdd, period_s, code=0):
    """Phases (mod period) of the sampling edge with each code selected, and of the bypass flip-flop clock.

    The sampling clock's last rise with code selected gives its delay after that phase node's
    fall, and every code is taken to have the same delay.
    """
    sample = rising_edges(time_s, waves[:, SAMPLE_CLOCK], vdd / 2)
    bypass = rising_edges(time_s, waves[:, BYPASS_CLOCK], vdd / 2)
    if len(sample) < 2 or len(bypass) < 2:
        raise SimulationFailed("the sampling or bypass clock made fewer than two edges while settling")
    logic = waves[:, 1:6] >= vdd / 2
    shown = gray_to_code(logic[np.searchsorted(time_s, sample[-1]) - 1][None, :])[0]
    if shown != code:
        raise SimulationFailed(f"the select shows code {shown}, not {code}, after settling")
    falls = np.array([phase_edges(t, v, vdd / 2, period_s)[1] for t, v in phases])
    delay = np.mod(sample[-1] - falls[code], period_s)
    return np.mod(falls + delay, period_s), float(np.mod(bypass[-1], period_s))


# measurement

def crossings(time_s, wave, level):
    """Times where wave crosses level, and whether each crossing is rising."""
    time_s, wave = np.asarray(time_s, dtype=float), np.asarray(wave, dtype=float)
    if time_s.ndim != 1 or time_s.shape != wave.shape or len(time_s) < 2:
        raise SimulationFailed("a waveform needs matching time and value arrays of two samples or more")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(wave))) or np.any(np.diff(time_s) <= 0):
        raise SimulationFailed("a waveform holds values that are not finite, or its time does not rise")
    above = wave >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_s[index] + share * (time_s[index + 1] - time_s[index]), above[index + 1]


def pulses(time_s, wave, vdd, start_s=-np.inf):
    """Complete pulses at vdd/2 that start at or after start_s: (start, end, high)."""
    times, rising = crossings(time_s, wave, vdd / 2)
    keep = times[:-1] >= start_s
    return times[:-1][keep], times[1:][keep], rising[:-1][keep]


def runt_flags(time_s, wave, vdd, starts, ends, high):
    """For each pulse, whether it dips back past the quarter level without crossing vdd/2.

    A clean high pulse crosses 3/4 of the supply at most twice (once up, once down), and a clean
    low pulse crosses 1/4 at most twice. More crossings mean a glitch inside the pulse that a
    measurement at vdd/2 alone would not see.
    """
    upper, _ = crossings(time_s, wave, (1 - QUARTER) * vdd)
    lower, _ = crossings(time_s, wave, QUARTER * vdd)
    flags = [np.count_nonzero(((upper if is_high else lower) > begin) & ((upper if is_high else lower) < end)) > 2
             for begin, end, is_high in zip(starts, ends, high)]
    return np.array(flags, dtype=bool)


def partial_runts(time_s, wave, vdd, start_s=-np.inf):
    """Pulses from start_s with a glitch inside them (see runt_flags)."""
    return int(np.count_nonzero(runt_flags(time_s, wave, vdd, *pulses(time_s, wave, vdd, start_s))))


def narrowest_pulse(time_s, wave, vdd, start_s=-np.inf):
    """Narrowest high or low pulse at vdd/2 from start_s; a pulse with a partial runt counts as zero."""
    starts, ends, _ = pulses(time_s, wave, vdd, start_s)
    if len(starts) < 2:
        raise SimulationFailed("the output made fewer than two pulses")
    if partial_runts(time_s, wave, vdd, start_s):
        return 0.0
    return float(np.min(ends - starts))


def window_pulses(time_s, wave, vdd, spans):
    """Narrowest pulse and partial runts among the pulses that start inside any of spans."""
    starts, ends, high = pulses(time_s, wave, vdd)
    inside = np.zeros(len(starts), dtype=bool)
    for begin, end in spans:
        inside |= (starts >= begin) & (starts < end)
    if np.count_nonzero(inside) < 2:
        raise SimulationFailed("fewer than two output pulses started inside the skewed steps")
    runts = int(np.count_nonzero(runt_flags(time_s, wave, vdd, starts[inside], ends[inside], high[inside])))
    return (0.0 if runts else float(np.min((ends - starts)[inside]))), runts


def state_at(time_s, values, at_s):
    """The sampled value at or just before each time in at_s."""
    index = np.clip(np.searchsorted(time_s, at_s, side="right") - 1, 0, len(time_s) - 1)
    return np.asarray(values)[index]


def gray_to_code(bits):
    """Selected code from the five retimed Gray select lines (bit 4 is binary and Gray alike)."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 2 or bits.shape[1] != 5:
        raise SimulationFailed("the select state needs five bits")
    binary = bits[:, 4].copy()
    code = binary << 4
    for bit in range(3, -1, -1):
        binary = binary ^ bits[:, bit]
        code |= binary << bit
    return code


def steady(time_s, moves, begin_s, end_s):
    """Whether moves holds its value from each begin_s to the matching end_s."""
    changes = time_s[np.flatnonzero(moves[:-1] != moves[1:]) + 1]
    return np.searchsorted(changes, begin_s, side="right") == np.searchsorted(changes, end_s, side="right")


def tree_pulses(time_s, clk_out, code, tree_only, vdd, start_s=-np.inf, settled_s=0.0):
    """High pulses at clk_out made by one code with the tree alone enabled: (code, width, settled, rise).

    A pulse counts when neither the code nor the enables changed from LEAD_S before its rise to
    its middle. The select may change just before the fall reaches clk_out, so the second half is
    left to the runt checks. A pulse is settled when the code also held from settled_s before
    that.
    """
    starts, ends, high = pulses(time_s, clk_out, vdd, start_s)
    starts, ends = starts[high], ends[high]
    first, middle = starts - LEAD_S, (starts + ends) / 2
    clean = (steady(time_s, code, first, middle) & steady(time_s, tree_only, first, middle)
             & state_at(time_s, tree_only, middle).astype(bool))
    settled = steady(time_s, code, first - settled_s, middle)[clean]
    return state_at(time_s, code, middle)[clean], (ends - starts)[clean], settled, starts[clean]


def code_duties(codes, widths_s, period_s=PERIOD_S):
    """Mean duty in percent for each code that made a clean pulse."""
    duties = {}
    for code in np.unique(codes):
        duties[int(code)] = 100 * float(np.mean(np.asarray(widths_s)[np.asarray(codes) == code])) / period_s
    return duties


def worst_duty(duties):
    """The duty farthest from 50%, and the lowest and highest."""
    if not duties:
        raise SimulationFailed("no code made a clean pulse")
    values = np.array(list(duties.values()), dtype=float)
    return float(values[np.argmax(np.abs(values - 50))]), float(values.min()), float(values.max())


# steps at clk_out

def code_delays(codes, rises_s, phase_rises_s, period_s=PERIOD_S):
    """Mean delay of each code's clk_out rises after its own phase node's rise, modulo the period.

    The replayed phase sources repeat every period from time 0, so phase_rises_s (one a code,
    modulo the period) place every cycle's phase edge.
    """
    codes, rises_s = np.asarray(codes, dtype=int), np.asarray(rises_s, dtype=float)
    phase_rises_s = np.asarray(phase_rises_s, dtype=float)
    delays = {}
    for code in np.unique(codes):
        found = np.mod(rises_s[codes == code] - phase_rises_s[code], period_s)
        delays[int(code)] = float(np.mod(found[0] + np.mean(wrapped(found - found[0], period_s)), period_s))
    return delays


def output_steps(delays_s, phase_rises_s, period_s=PERIOD_S, codes=CODES):
    """DNL and INL of clk_out over codes 0 to 31 and the wrap to the next period's code 0.

    Code k's edge is its phase node's rise plus its delay, placed within half a step of k LSB
    after code 0, and edge 32 is code 0's edge a period later. The LSB is the reference period
    over 32, as for the phase nodes, so the line's static error shows in the wrap step.
    """
    absent = sorted(set(range(codes)) - set(delays_s))
    if absent:
        raise SimulationFailed(f"no settled clk_out edge at codes {absent}")
    outputs = np.array([phase_rises_s[k] + delays_s[k] for k in range(codes)], dtype=float)
    nominal = outputs[0] + np.arange(codes) * period_s / codes
    edges = np.append(nominal + wrapped(outputs - nominal, period_s), outputs[0] + period_s)
    try:
        return spacing.measure(edges, period_s)
    except ValueError as error:
        raise SimulationFailed(f"the clk_out steps are not monotonic: {error}") from None


def rises(flags):
    return np.flatnonzero(~flags[:-1] & flags[1:]) + 1


def coverage(time_s, code, tree_enable, bypass_enable, start_s, codes=CODES, exits=None, entries=None):
    """What the run left out: visible steps, the bypass hand-overs asked for, engaged bypass.

    exits and entries name the codes the tree must hand over to the bypass clock at and take it
    back at (every code if None).
    """
    exits = range(codes) if exits is None else exits
    entries = range(codes) if entries is None else entries
    after = time_s >= start_s
    visible = tree_enable & ~bypass_enable
    changes = np.flatnonzero(code[:-1] != code[1:]) + 1
    steps = {(int(code[i - 1]), int(code[i])) for i in changes if after[i] and visible[i - 1] and visible[i]}
    wanted = {(k, (k + step) % codes) for k in range(codes) for step in (1, -1)}
    off = [i for i in rises(~tree_enable) if after[i]]
    on = [i for i in rises(tree_enable) if after[i]]
    missing = [f"step {a}->{b}" for a, b in sorted(wanted - steps)]
    missing += [f"tree to bypass at {k}" for k in sorted(set(exits) - {int(code[i - 1]) for i in off})]
    missing += [f"bypass to tree at {k}" for k in sorted(set(entries) - {int(code[i]) for i in on})]
    bypass_on = rises(bypass_enable)
    for i in off:
        later = [j for j in on if j > i]
        if not np.any((bypass_on > i) & (bypass_on < (later[0] if later else len(time_s)))):
            missing.append(f"bypass not engaged after {time_s[i] * 1e9:.2f} ns")
    if not len(off):
        missing.append("bypass never engaged")
    return missing


def overlap_s(time_s, tree_enable, bypass_enable):
    """Longest time both sources were enabled."""
    both = tree_enable & bypass_enable
    if not both.any():
        return 0.0
    edges = np.flatnonzero(np.diff(np.concatenate([[0], both.astype(int), [0]])))
    spans = [time_s[min(stop, len(time_s) - 1)] - time_s[start] for start, stop in zip(edges[::2], edges[1::2])]
    return float(max(spans))


def edge_times(time_s, wave, vdd, start_s):
    """Slowest 20-80% rise and fall at clk_out from start_s."""
    result = []
    for low, high in ((0.2, 0.8), (0.8, 0.2)):
        first, up = crossings(time_s, wave, low * vdd)
        second, up2 = crossings(time_s, wave, high * vdd)
        rising = low < high
        first, second = first[(up == rising) & (first >= start_s)], second[(up2 == rising) & (second >= start_s)]
        index = np.searchsorted(second, first)
        ok = index < len(second)
        result.append(float(np.max(second[index[ok]] - first[ok])) if ok.any() else np.nan)
    return result


def measure(time_s, states, vdd, start_s, phase_rises_s, period_s=PERIOD_S, exits=None, entries=None):
    """Figures of one mux run from its clk_out and select and enable states, duty and delay by code.

    phase_rises_s are the replayed phase nodes' rises, modulo the period.
    """
    logic = states[:, 1:8] >= vdd / 2
    clk_out = states[:, 0]
    code = gray_to_code(logic[:, :5])
    tree_enable, bypass_enable = logic[:, 5], logic[:, 6]
    missing = coverage(time_s, code, tree_enable, bypass_enable, start_s, exits=exits, entries=entries)
    if missing:
        raise SimulationFailed(f"the run missed {len(missing)} of its cases: " + ", ".join(missing[:12]))
    # The first pulse after a step can differ from the code's own duty (at ss, 1.2% narrower
    # after some down steps), so the duty is read on pulses a period after the step and the first
    # pulses are given apart.
    tree_only = tree_enable & ~bypass_enable
    codes, widths, settled, rises_s = tree_pulses(time_s, clk_out, code, tree_only, vdd, start_s, period_s)
    duties = code_duties(codes[settled], widths[settled], period_s)
    absent = sorted(set(range(CODES)) - set(duties))
    if absent:
        raise SimulationFailed(f"no settled pulse at codes {absent}")
    worst, low, high = worst_duty(duties)

    # steps at clk_out
    # A step's edge is read where the code and the enables have both held for a period (the down
    # walk's second cycle, the settle cycles, the second cycle of a skewed step), and the first
    # edge after each step is only compared with it.
    held = settled & steady(time_s, tree_only, rises_s - LEAD_S - period_s, rises_s)
    delays = code_delays(codes[held], rises_s[held], phase_rises_s, period_s)
    steps = output_steps(delays, phase_rises_s, period_s)
    fresh = ~settled
    shifts = wrapped(rises_s[fresh] - np.asarray(phase_rises_s)[codes[fresh]]
                     - np.array([delays[code] for code in codes[fresh]]), period_s)
    stepped = 100 * widths[~settled] / period_s if np.any(~settled) else np.array([np.nan])
    starts, ends, high_pulse = pulses(time_s, clk_out, vdd, start_s)
    bypass_alone = bypass_enable & ~tree_enable
    mid = (starts + ends) / 2
    bypass_high = high_pulse & state_at(time_s, bypass_alone, starts - LEAD_S) & state_at(time_s, bypass_alone, mid)
    rise_s, fall_s = edge_times(time_s, clk_out, vdd, start_s)
    # the operating point can leave both sides enabled for the first cycles, before any hand-over
    after = time_s >= start_s
    return {
        "duty_pct": worst,
        "duty_min_pct": low,
        "duty_max_pct": high,
        "min_pulse_ps": narrowest_pulse(time_s, clk_out, vdd, start_s) * 1e12,
        "partial_runts": partial_runts(time_s, clk_out, vdd, start_s),
        "step_duty_min_pct": float(np.min(stepped)),
        "step_duty_max_pct": float(np.max(stepped)),
        "clean_pulses": len(widths),
        "bypass_duty_pct": 100 * float(np.mean((ends - starts)[bypass_high])) / period_s if bypass_high.any() else np.nan,
        "enable_overlap_ps": overlap_s(time_s[after], tree_enable[after], bypass_enable[after]) * 1e12,
        "rise_ps": rise_s * 1e12,
        "fall_ps": fall_s * 1e12,
        "out_dnl_lsb": steps.dnl_lsb,
        "out_inl_lsb": steps.inl_lsb,
        "out_delay_min_ps": min(delays.values()) * 1e12,
        "out_delay_max_ps": max(delays.values()) * 1e12,
        "out_first_shift_ps": float(np.max(np.abs(shifts))) * 1e12 if len(shifts) else np.nan,
    }, duties, (delays, steps)


def skew_figures(time_s, waves, vdd, changes, period_s=PERIOD_S):
    """Pulses after the skewed steps, and where their sel changes fell against the sampling edges.

    Each window runs from half a period before the change to two and a half after, which holds
    the step's own two output cycles. The offset is the sel node's crossing less the nearest
    sampling edge, positive when the change came after it.
    """
    spans = [(at - period_s / 2, at + 2.5 * period_s) for at, _ in changes]
    narrowest, runts = window_pulses(time_s, waves[:, 0], vdd, spans)
    sample = rising_edges(time_s, waves[:, SAMPLE_CLOCK], vdd / 2)
    offsets = []
    for at, pin in changes:
        moved = crossings(time_s, waves[:, REPLAY_NODES.index(pin)], vdd / 2)[0]
        moved = moved[(moved > at - period_s / 4) & (moved < at + period_s / 4)]
        if len(moved) != 1 or not len(sample):
            raise SimulationFailed(f"the skewed change of {pin} at {at * 1e9:.3f} ns was not seen once")
        offsets.append(moved[0] - sample[np.argmin(np.abs(sample - moved[0]))])
    return {"skew_min_pulse_ps": narrowest * 1e12, "skew_partial_runts": runts, "skew_steps": len(changes),
            "skew_offset_min_ps": min(offsets) * 1e12, "skew_offset_max_ps": max(offsets) * 1e12}


def run_plan(folder, vdd, phases, rx_values, planner, period_s=PERIOD_S, duty=0.5, name="mux_replay",
             settle_cycles=REPLAY_SETTLE_CYCLES):
    """Replay the phases into mux32 and obuf and walk the select as planner lays out.

    planner(sample_s, bypass_s, delays) returns (plan, skewed, turn). It is asked first with the
    sampling and bypass clock phases read in the settle cycles and delays None, and the run goes as
    far as plan index turn. If that is not the end, it is asked again with the clock switch's
    delays measured so far, and must keep the plan up to turn.
    """
    phases = check_phases(phases, vdd, period_s)
    devices = rx_devices(os.environ["SIGNOFF_NETLIST"])
    started = time.monotonic()
    vectors = [f"v({node})" for node in REPLAY_NODES]
    with ReplaySession(folder, name, replay_body(vdd, phases, period_s, duty), vectors, STEP_S) as session:
        if read_prints(session.command(*mismatch_prints(devices)), devices) != rx_values:
            raise SimulationFailed("rx drew different mismatch in the line run and the mux run")
        session.run_to(REPLAY_SETTLE_CYCLES * period_s)
        sample_s, bypass_s = calibrate(*session.waves(), phases, vdd, period_s)
        plan, skewed, turn = planner(sample_s, bypass_s, None)
        if settle_cycles < REPLAY_SETTLE_CYCLES or any(step != (0, 0) for step in plan[:settle_cycles]):
            raise SimulationFailed("a plan must hold code 0 without bypass through the settle cycles")
        edges = sample_edges(plan, sample_s, period_s)
        events = select_events(plan, edges, skewed)
        if events and events[0][0] <= session.time_s:
            raise SimulationFailed("the first select change comes before the settle cycles end")
        if turn < len(plan):
            middle_s = edges[turn - 1] + period_s / 4
            play(session, [event for event in events if event[0] < middle_s], vdd)
            session.run_to(middle_s)
            delays = switch_delays(*session.waves(), vdd)
            whole, skewed, _ = planner(sample_s, bypass_s, delays)
            if whole[:turn] != plan[:turn]:
                raise SimulationFailed("the second half of the plan changed its first half")
            plan = whole
            edges = sample_edges(plan, sample_s, period_s)
            events = [event for event in select_events(plan, edges, skewed) if event[0] >= middle_s]
        play(session, events, vdd)
        stop_s = edges[-1] + period_s
        session.run_to(stop_s)
        time_s, waves = session.waves()
        effort = run_effort(session.command("rusage all"))
    if time_s[-1] < stop_s:
        raise SimulationFailed(f"the mux run ended at {time_s[-1]:.4g} s, before {stop_s:.4g} s")
    start_s = edges[settle_cycles - 1]
    exits, entries = plan_trips(plan)
    phase_rises = [phase_edges(t, v, vdd / 2, period_s)[0] for t, v in phases]
    figures, duties, steps = measure(time_s, waves, vdd, start_s, phase_rises, period_s, exits, entries)
    figures["exit_margin_ps"], figures["entry_margin_ps"] = np.array(race_margins(time_s, waves, vdd, start_s)) * 1e12
    if skewed:
        figures.update(skew_figures(time_s, waves, vdd, skewed_changes(plan, edges, skewed), period_s))
    figures.update(trips=len(exits), cycles=len(plan), mux_ns=stop_s * 1e9, mux_s=time.monotonic() - started, **effort)
    return figures, duties, steps, (exits, entries)


def run_effort(text):
    """Time points and Newton iterations of the transient, from ngspice's rusage, which wall time on a shared machine is not."""
    counts = {}
    for name, label in (("mux_points", "Transient timepoints"), ("mux_iterations", "Transient iterations")):
        match = re.search(rf"(?m)^{label}\s*=\s*(\d+)", text)
        if not match:
            raise SimulationFailed(f"rusage printed no {label.lower()}")
        counts[name] = int(match.group(1))
    return counts


def play(session, events, vdd):
    """Run to each change time in turn and set its pins."""
    for at in sorted({at for at, _, _ in events}):
        session.run_to(at)
        session.set(**{f"vset_{pin}": vdd * level for when, pin, level in events if when == at})


def replay(folder, vdd, phases, rx_values, period_s=PERIOD_S, duty=0.5):
    """Duty at every code and the narrowest pulse of mux32 and obuf fed with one steady period of the line's phases.

    The select walks every code both ways. The up walk makes one bypass round trip half a period
    away from the bypass clock, which also times the clock switch, and the down walk makes one at
    each of the switch's two closest races. A few steps change their sel bit at the sampling edge
    with the bits skewed. Raises SimulationFailed if a case is missing or a simulation fails.
    """
    def planner(sample_s, bypass_s, delays):
        up = {spread_trip(sample_s, bypass_s, period_s)}
        down = set() if delays is None else hazard_trips(sample_s, bypass_s, *delays, period_s)
        return replay_plan(up, down)

    figures, duties, steps, (exits, entries) = run_plan(folder, vdd, phases, rx_values, planner, period_s, duty)
    write_duties(Path(folder) / "mux_replay_duty.csv", duties)
    write_steps(Path(folder) / "mux_replay_steps.csv", *steps)
    sys.stderr.write(f"mux replay: round trips leave the tree at codes {exits} and take it back at {entries}\n")
    print_delays(steps[0])
    return figures


def reference(folder, vdd, phases, rx_values, period_s=PERIOD_S, duty=0.5):
    """The long plan: a bypass round trip at every code, eight settle cycles, then both walks."""
    def planner(*_):
        plan = walk_plan()
        return plan, {}, len(plan)

    figures, duties, steps, _ = run_plan(folder, vdd, phases, rx_values, planner, period_s, duty, name="mux_reference",
                                         settle_cycles=SETTLE_CYCLES)
    write_duties(Path(folder) / "mux_reference_duty.csv", duties)
    write_steps(Path(folder) / "mux_reference_steps.csv", *steps)
    print_delays(steps[0])
    return figures


def save_recording(folder, phases, rx_values):
    write_pwl(folder, phases)
    rows = [[device, name, value] for (device, name), value in rx_values.items()]
    (Path(folder) / "rx.json").write_text(json.dumps(rows))


def load_recording(folder):
    """Phases and rx mismatch values that an earlier run of this bench recorded in folder."""
    path = Path(folder) / "rx.json"
    if not path.exists():
        raise SimulationFailed(f"{path} was not written")
    rx_values = {(device, name): float(value) for device, name, value in json.loads(path.read_text())}
    return [read_pwl(Path(folder) / f"phase{k}.pwl") for k in range(CODES)], rx_values


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def write_duties(path, duties):
    with open(path, "w") as out:
        out.write("code,duty_pct\n")
        for code in range(CODES):
            out.write(f"{code},{duties[code]:.4f}\n")


def write_steps(path, delays, steps):
    with open(path, "w") as out:
        out.write("code,delay_ps,step_to_next_ps,dnl_lsb,inl_lsb\n")
        for code in range(CODES):
            out.write(f"{code},{delays[code] * 1e12:.3f},{steps.steps_s[code] * 1e12:.3f},"
                      f"{steps.dnl[code]:.4f},{steps.inl[code]:.4f}\n")


def print_delays(delays):
    """Delay of every code from its phase node to clk_out, on stderr beside the round trips."""
    listed = " ".join(f"{delays[code] * 1e12:.1f}" for code in range(CODES))
    sys.stderr.write(f"mux: delay from phase node to clk_out by code (ps): {listed}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--recorded", help="replay the phases recorded in this folder instead of running the line")
    parser.add_argument("--reference", action="store_true", help="the long plan with a round trip at every code")
    parser.add_argument("--duty", type=float, default=0.5, help="reference clock duty in the replay (the line runs at 0.5)")
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.monotonic()

    if options.recorded:
        phases, rx_values = load_recording(options.recorded)
    else:
        extra = line_extra(os.environ["SIGNOFF_NETLIST"])
        band = lockpoint.search_band(folder, vdd, PERIOD_S, extra)
        vctrl = lockpoint.find_lock_control(folder, vdd, band, PERIOD_S, extra)
        report({"band": band, "lock_vctrl_v": vctrl})
        phases, _, rx_values = record_phases(folder, vdd, band, vctrl, extra)
        save_recording(folder, phases, rx_values)
        phases, rx_values = load_recording(folder)
    edges = np.array([phase_edges(t, v, vdd / 2, PERIOD_S) for t, v in phases])
    phase_duty = duty_of(edges[:, 0], edges[:, 1], PERIOD_S)
    # the phase nodes' own steps, read as the replay reads clk_out's
    phase_steps = output_steps(dict.fromkeys(range(CODES), 0.0), edges[:, 0], PERIOD_S)
    report({"phase_duty_min_pct": phase_duty.min(), "phase_duty_max_pct": phase_duty.max(),
            "phase_dnl_lsb": phase_steps.dnl_lsb, "phase_inl_lsb": phase_steps.inl_lsb,
            "line_s": time.monotonic() - started})

    run = reference if options.reference else replay
    figures = run(folder, vdd, phases, rx_values, PERIOD_S, options.duty)
    duties = np.loadtxt(folder / f"mux_{run.__name__}_duty.csv", delimiter=",", skiprows=1, ndmin=2)
    np.savetxt(folder / "duty.csv", np.column_stack([duties, phase_duty]), fmt=["%d", "%.4f", "%.4f"],
               delimiter=",", header="code,duty_pct,phase_duty_pct", comments="")
    report({**figures, "wall_s": time.monotonic() - started})


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError, OSError) as failure:
        sys.stderr.write(f"mux bench failed: {failure}\n")
        sys.exit(1)
