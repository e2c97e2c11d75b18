"""Select mux and output buffer on the line's own tap waveforms: duty at every code and the narrowest pulse."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from whitap import lockpoint
from whitap.sim import ROOT, SimulationFailed, falling_edges, read_table, rising_edges, run_deck

PERIOD_S = 2.5e-9
CODES = 32

# line run
LINE_CYCLES = 8
LINE_MORE_CYCLES = 2
LINE_CYCLE_LIMIT = 20
PERIODIC_S = 1e-12

# mux run
STEP_S = 25e-12
SETTLE_CYCLES = 8
BYPASS_ON_CYCLES = 3
BYPASS_OFF_CYCLES = 4
TAIL_CYCLES = 3
TREE_DELAY_S = 0.2e-9
LOGIC_EDGE_S = 40e-12
LOAD_F = 100e-15

# pulse attribution
LEAD_S = 0.1e-9
QUARTER = 0.25

SELECT_NODES = [f"xmux.select{bit}" for bit in range(5)]
STATE_NODES = ["clk_out", *SELECT_NODES, "xmux.tree_enable", "xmux.bypass_enable"]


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


def duty_of(rise_s, fall_s, period_s):
    """High share of one period from the rising and falling crossing phases, in percent."""
    return 100 * np.mod(fall_s - rise_s, period_s) / period_s


# select walk

def walk_plan(codes=CODES):
    """(code, bypass) for each output cycle, in the order the logic would set them.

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


def sample_edges(plan, falls_s, period_s=PERIOD_S):
    """Estimated retiming edges: each is a fall of the code the tree shows, which lags the plan by two."""
    def next_fall(code, after_s):
        fall = falls_s[code]
        return fall + np.ceil((after_s - fall) / period_s) * period_s

    edges = [next_fall(plan[0][0], period_s)]
    edges.append(next_fall(plan[0][0], edges[0] + period_s / 2))
    for code, _ in plan[:-1]:
        edges.append(next_fall(code, edges[-1] + period_s / 2))
    return np.array(edges)


def logic_pwl(times_s, levels, vdd):
    """A PWL of logic levels that change at the given times with LOGIC_EDGE_S ramps."""
    points = [(0.0, levels[0])]
    for at, level, before in zip(times_s[1:], levels[1:], levels[:-1]):
        if level != before:
            points += [(at - LOGIC_EDGE_S / 2, before), (at + LOGIC_EDGE_S / 2, level)]
    return " ".join(f"{t:.9g} {vdd * v:.4g}" for t, v in points)


def logic_drivers(plan, edges_s, vdd):
    """Select bits and bypass from the logic, each changed halfway between two retiming edges."""
    times = np.concatenate([[0.0], (edges_s[:len(plan) - 1] + edges_s[1:len(plan)]) / 2])
    signals = {f"sel{bit}": [(code >> bit) & 1 for code, _ in plan] for bit in range(5)}
    signals["bypass"] = [bypass for _, bypass in plan]
    lines = []
    for name, levels in signals.items():
        lines += [f"v{name} {name}_drive 0 pwl({logic_pwl(times, levels, vdd)})",
                  f"r{name} {name}_drive {name} 2k",
                  f"c{name} {name} 0 10f"]
    return "\n".join(lines) + "\n"


# mux run

def phase_source(k, time_s, volts, period_s):
    pairs = [f"{t:.9g}, {v:.5g}" for t, v in zip(time_s, volts)]
    rows = [", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    body = ",\n+ ".join(rows)
    return f"bph{k} ph{k} 0 v = pwl(time - {period_s:.6g} * floor(time / {period_s:.6g}),\n+ {body})\n"


def mux_deck(vdd, phases, plan, edges_s, devices, stop_s, period_s=PERIOD_S):
    taps = " ".join(f"mtap{k}" for k in range(CODES))
    lines = [f'.include "{ROOT / "circuits/matrix.spice"}"',
             lockpoint.clock_source(vdd, period_s),
             "* rx first, so it draws the same mismatch as in the line run",
             "xrx clk_pin clk vdd 0 rx",
             gate_load(ROOT / "circuits/interp.spice", "interp", "clk", "clk", "interp_load")]
    lines.append("* phase nodes replayed from the line run, each through its own mux tap")
    for k, (time_s, volts) in enumerate(phases):
        lines.append(phase_source(k, time_s, volts, period_s))
        lines.append(f"xmt{k} ph{k} mtap{k} vdd 0 matrix_tap")
        lines.append(f"xmw{k} mtap{k} 0 cparasitic c=5f")
    lines += [f"xmux {taps} clk sel0 sel1 sel2 sel3 sel4 bypass mux_out vdd 0 mux32",
              "xobuf mux_out clk_out vdd 0 obuf",
              f"cload clk_out 0 {LOAD_F:.4g}",
              logic_drivers(plan, edges_s, vdd),
              ".control",
              "set num_threads=1",
              "option klu method=trap",
              *mismatch_prints(devices),
              f"tran {STEP_S:.4g} {stop_s:.6g}",
              "wrdata mux.txt " + " ".join(f"v({node})" for node in STATE_NODES),
              ".endc"]
    return "\n".join(lines)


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


def partial_runts(time_s, wave, vdd, start_s=-np.inf):
    """Pulses that dip back past the quarter level without crossing vdd/2.

    A clean high pulse crosses 3/4 of the supply at most twice (once up, once down), and a clean
    low pulse crosses 1/4 at most twice. More crossings mean a glitch inside the pulse that a
    measurement at vdd/2 alone would not see.
    """
    starts, ends, high = pulses(time_s, wave, vdd, start_s)
    upper, _ = crossings(time_s, wave, (1 - QUARTER) * vdd)
    lower, _ = crossings(time_s, wave, QUARTER * vdd)
    count = 0
    for begin, end, is_high in zip(starts, ends, high):
        marks = upper if is_high else lower
        count += int(np.count_nonzero((marks > begin) & (marks < end)) > 2)
    return count


def narrowest_pulse(time_s, wave, vdd, start_s=-np.inf):
    """Narrowest high or low pulse at vdd/2 from start_s; a pulse with a partial runt counts as zero."""
    starts, ends, _ = pulses(time_s, wave, vdd, start_s)
    if len(starts) < 2:
        raise SimulationFailed("the output made fewer than two pulses")
    if partial_runts(time_s, wave, vdd, start_s):
        return 0.0
    return float(np.min(ends - starts))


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


def tree_pulses(time_s, clk_out, code, tree_only, vdd, start_s=-np.inf):
    """High pulses at clk_out made by one code with the tree alone enabled: (code, width).

    A pulse counts when neither the code nor the enables changed from LEAD_S before its rise to
    its middle. The select may change just before the fall reaches clk_out, so the second half is
    left to the runt checks.
    """
    starts, ends, high = pulses(time_s, clk_out, vdd, start_s)
    starts, ends = starts[high], ends[high]
    first, middle = starts - LEAD_S, (starts + ends) / 2
    changes = time_s[np.flatnonzero((code[:-1] != code[1:]) | (tree_only[:-1] != tree_only[1:])) + 1]
    steady = np.searchsorted(changes, first, side="right") == np.searchsorted(changes, middle, side="right")
    clean = steady & state_at(time_s, tree_only, middle).astype(bool)
    return state_at(time_s, code, middle)[clean], (ends - starts)[clean]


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


def rises(flags):
    return np.flatnonzero(~flags[:-1] & flags[1:]) + 1


def coverage(time_s, code, tree_enable, bypass_enable, start_s, codes=CODES):
    """What the run left out: visible steps, bypass hand-overs at each code, engaged bypass."""
    after = time_s >= start_s
    visible = tree_enable & ~bypass_enable
    changes = np.flatnonzero(code[:-1] != code[1:]) + 1
    steps = {(int(code[i - 1]), int(code[i])) for i in changes if after[i] and visible[i - 1] and visible[i]}
    wanted = {(k, (k + step) % codes) for k in range(codes) for step in (1, -1)}
    off = [i for i in rises(~tree_enable) if after[i]]
    on = [i for i in rises(tree_enable) if after[i]]
    missing = [f"step {a}->{b}" for a, b in sorted(wanted - steps)]
    missing += [f"tree to bypass at {k}" for k in sorted(set(range(codes)) - {int(code[i - 1]) for i in off})]
    missing += [f"bypass to tree at {k}" for k in sorted(set(range(codes)) - {int(code[i]) for i in on})]
    bypass_on = rises(bypass_enable)
    for i in off:
        later = [j for j in on if j > i]
        if not np.any((bypass_on > i) & (bypass_on < (later[0] if later else len(time_s)))):
            missing.append(f"bypass not engaged after {time_s[i] * 1e9:.2f} ns")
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


def measure(time_s, states, vdd, start_s, period_s=PERIOD_S):
    """Figures of one mux run from its clk_out and select and enable states."""
    logic = states[:, 1:] >= vdd / 2
    clk_out = states[:, 0]
    code = gray_to_code(logic[:, :5])
    tree_enable, bypass_enable = logic[:, 5], logic[:, 6]
    missing = coverage(time_s, code, tree_enable, bypass_enable, start_s)
    if missing:
        raise SimulationFailed(f"the run missed {len(missing)} of its cases: " + ", ".join(missing[:12]))
    codes, widths = tree_pulses(time_s, clk_out, code, tree_enable & ~bypass_enable, vdd, start_s)
    duties = code_duties(codes, widths, period_s)
    absent = sorted(set(range(CODES)) - set(duties))
    if absent:
        raise SimulationFailed(f"no clean pulse at codes {absent}")
    worst, low, high = worst_duty(duties)
    starts, ends, high_pulse = pulses(time_s, clk_out, vdd, start_s)
    bypass_alone = bypass_enable & ~tree_enable
    mid = (starts + ends) / 2
    bypass_high = high_pulse & state_at(time_s, bypass_alone, starts - LEAD_S) & state_at(time_s, bypass_alone, mid)
    rise_s, fall_s = edge_times(time_s, clk_out, vdd, start_s)
    return {
        "duty_pct": worst,
        "duty_min_pct": low,
        "duty_max_pct": high,
        "min_pulse_ps": narrowest_pulse(time_s, clk_out, vdd, start_s) * 1e12,
        "partial_runts": partial_runts(time_s, clk_out, vdd, start_s),
        "clean_pulses": len(widths),
        "bypass_duty_pct": 100 * float(np.mean((ends - starts)[bypass_high])) / period_s if bypass_high.any() else np.nan,
        "enable_overlap_ps": overlap_s(time_s, tree_enable, bypass_enable) * 1e12,
        "rise_ps": rise_s * 1e12,
        "fall_ps": fall_s * 1e12,
    }, duties


# mismatch bench's mux part

REPLAY_CODES = 6


def replay(folder, vdd, phases, rx_values, period_s=PERIOD_S, duty=0.5):
    """Stand-in for the mismatch bench's mux part: the recorded taps through mux32 and obuf on a short walk.

    The select walks from code 0 up to REPLAY_CODES and back, one step an output cycle, without
    bypass, so only duty and narrowest-pulse figures over those codes come out. rx's draws are
    put back from the line run before the transient.
    """
    folder = Path(folder)
    write_pwl(folder, phases)
    phases = [read_pwl(folder / f"phase{k}.pwl") for k in range(CODES)]
    falls = []
    for time_s, volts in phases:
        edges = falling_edges(time_s, volts, vdd / 2)
        if not edges.size:
            raise SimulationFailed("a recorded phase node does not fall")
        falls.append(edges[0])
    falls = np.mod(np.array(falls) + TREE_DELAY_S, period_s)

    codes = [*range(REPLAY_CODES + 1), *range(REPLAY_CODES - 1, -1, -1)]
    plan = [(0, 0)] * (SETTLE_CYCLES // 2) + [(code, 0) for code in codes] + [(0, 0)] * TAIL_CYCLES
    retime = sample_edges(plan, falls, period_s)
    devices = rx_devices(os.environ["SIGNOFF_NETLIST"])
    stop_s = retime[-1] + period_s
    deck = mux_deck(vdd, phases, plan, retime, devices, stop_s, period_s)
    deck = deck.replace(lockpoint.clock_source(vdd, period_s), lockpoint.clock_source(vdd, period_s, duty))
    alters = [f"alter @{device}[{name}] = {value:.9g}" for (device, name), value in rx_values.items()]
    first_print = deck.index("print @")
    deck = deck[:first_print] + "\n".join(alters) + "\n" + deck[first_print:]
    log = run_deck(folder, "mux", deck)
    found = read_prints(log, devices)
    if any(abs(found[key] - value) > 1e-6 * max(abs(value), 1e-9) for key, value in rx_values.items()):
        raise SimulationFailed("rx in the mux run does not hold the line run's draws")

    time_s, states = read_table(folder / "mux.txt", len(STATE_NODES))
    start = retime[SETTLE_CYCLES // 2 - 1]
    logic = states[:, 1:] >= vdd / 2
    code = gray_to_code(logic[:, :5])
    tree_only = logic[:, 5] & ~logic[:, 6]
    pulse_codes, widths = tree_pulses(time_s, states[:, 0], code, tree_only, vdd, start)
    duties = code_duties(pulse_codes, widths, period_s)
    absent = sorted(set(codes) - set(duties))
    if absent:
        raise SimulationFailed(f"no clean pulse at codes {absent}")
    worst, low, high = worst_duty(duties)
    return {
        "duty_pct": worst,
        "duty_min_pct": low,
        "duty_max_pct": high,
        "min_pulse_ps": narrowest_pulse(time_s, states[:, 0], vdd, start) * 1e12,
        "partial_runts": partial_runts(time_s, states[:, 0], vdd, start),
        "clean_pulses": len(widths),
        "replay_codes": len(duties),
        "mux_sim_ns": stop_s * 1e9,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.monotonic()

    def report(**values):
        for name, value in values.items():
            print(f"{name} = {value:.6g}", flush=True)

    netlist = os.environ["SIGNOFF_NETLIST"]
    extra = gate_load(netlist, "mux32", "clk_bypass", "clk", "bypass_load")
    band = lockpoint.search_band(folder, vdd, PERIOD_S, extra)
    vctrl = lockpoint.find_lock_control(folder, vdd, band, PERIOD_S, extra)
    report(band=band, lock_vctrl_v=vctrl)

    phases, edges, line_rx = record_phases(folder, vdd, band, vctrl, extra)
    write_pwl(folder, phases)
    phases = [read_pwl(folder / f"phase{k}.pwl") for k in range(CODES)]
    phase_duty = duty_of(edges[:, 0], edges[:, 1], PERIOD_S)
    report(phase_duty_min_pct=phase_duty.min(), phase_duty_max_pct=phase_duty.max(),
           line_s=time.monotonic() - started)

    plan = walk_plan()
    retime = sample_edges(plan, np.mod(edges[:, 1] + TREE_DELAY_S, PERIOD_S))
    devices = rx_devices(os.environ["SIGNOFF_NETLIST"])
    stop_s = retime[-1] + PERIOD_S
    mux_started = time.monotonic()
    log = run_deck(folder, "mux", mux_deck(vdd, phases, plan, retime, devices, stop_s))
    mux_s = time.monotonic() - mux_started
    if read_prints(log, devices) != line_rx:
        raise SimulationFailed("rx drew different mismatch in the line run and the mux run")
    time_s, states = read_table(folder / "mux.txt", len(STATE_NODES))
    figures, duties = measure(time_s, states, vdd, retime[SETTLE_CYCLES - 1])
    with open(folder / "duty.csv", "w") as out:
        out.write("code,duty_pct,phase_duty_pct\n")
        for code in range(CODES):
            out.write(f"{code},{duties[code]:.4f},{phase_duty[code]:.4f}\n")
    report(**figures, mux_ns=stop_s * 1e9, mux_s=mux_s, wall_s=time.monotonic() - started)


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError, OSError) as failure:
        sys.stderr.write(f"mux bench failed: {failure}\n")
        sys.exit(1)
