"""Mismatch bench: the line with the comparator on the interpolator's sense outputs, one mismatch sample."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from whitap import lockpoint, mux, spacing, trim_search
from whitap.sim import SimulationFailed, core_seconds, falling_edges, report, rising_edges

PHASES = 33
SETTINGS = trim_search.SETTINGS
STEP_S = 20e-12
DUTY_CYCLES = 3

# band search, at a coarser step than the measuring one
BAND_STEP_S = 50e-12
BAND_STEP_SHIFT_S = -10e-12
BAND_STEP_BIAS_S = 15e-12
BAND_MARGIN_S = 10e-12
DRIFT_FACTOR = 4
BAND_CYCLES = 12

# lock: d(ln D)/d(vctrl) per process, from the preset to the lock for the first guess and at the
# lock for the second (tt samples 1 and 2, ss sample 1, ff samples 1 and 2)
LOCK_LOG_SLOPE_PER_V = {"tt": (-1.40, -1.57), "ss": (-1.37, -1.63), "ff": (-1.65, -2.2)}
EXTRAPOLATE_S = 4e-12
SETTLE_EDGES = 5
LOCK_CYCLES = 16

# comparator cycle
WINDOW_CYCLES = 8
RESET_S = 1.0e-9
RELEASE_LEAD_S = 0.9e-9
CLOSE_MARGIN_S = 0.7e-9
CLOSE_STEP_S = 0.25e-9
STROBE_S = 1.5e-9

# trim settings, 0 first and held until the taps are steady
RECORD_ORDER = (0, 1, 2, 3, -1, -2, -3)
TRIM_SETTLE_CYCLES = 1
MEASURE_CYCLES = 2
RECORD_CYCLES = 2
PROBE_MARGIN_CYCLES = 0.05
HOLD_CYCLES = 4
HOLD_CYCLE_LIMIT = 16

# comparator replay
REPLAY_STEP_S = 10e-12
REPLAY_START_CYCLES = 2
REPLAY_FIDELITY_S = 0.5e-12
SEAM_JUMP = 0.01

# select check
SEL_LOW, SEL_HIGH = 5, 21
SEL_PHASE = 5
SEL_START_CYCLES = 5
SEL_SPAN_CYCLES = 2
SEL_ACT_CYCLES = 2

SPC_PINS = ["spc_swap", "spc_rst", "spc_strobe"]
SEL_PINS = [f"sel{bit}" for bit in range(5)]
PHASE_NODES = [f"v(xmatrix.ph{k})" for k in range(PHASES)]
INTERP_NODES = ["v(xinterp.na)", "v(xinterp.nm)", "v(xinterp.nb)"]
SENSE_NODES = [f"v({pin})" for pin in lockpoint.SENSE_PINS]


def trim_codes(setting):
    """trim_e0, trim_e1, trim_l0, trim_l1 for a setting from -3 (earliest) to +3 (latest)."""
    if setting not in SETTINGS:
        raise ValueError(f"trim setting {setting} is outside -3..3")
    early, late = max(-setting, 0), max(setting, 0)
    return early & 1, early >> 1, late & 1, late >> 1


def setting_name(setting):
    return f"m{-setting}" if setting < 0 else f"p{setting}"


# waveform measurements

def cycle_edges(time_s, phases, level, after_s, period_s):
    """Rising edges of phases 0..32 for the first phase 0 edge at or after after_s, each the one nearest its place."""
    start_all = rising_edges(time_s, phases[:, 0], level)
    later = start_all[start_all >= after_s]
    if not later.size:
        raise SimulationFailed(f"phase 0 has no rising edge after {after_s:.4g} s")
    start = later[0]
    edges = []
    for k in range(phases.shape[1]):
        rises = rising_edges(time_s, phases[:, k], level)
        if not rises.size:
            raise SimulationFailed(f"phase {k} never rises")
        nearest = rises[np.argmin(np.abs(rises - start - k * period_s / (phases.shape[1] - 1)))]
        if abs(nearest - start - k * period_s / (phases.shape[1] - 1)) > period_s / 4:
            raise SimulationFailed(f"phase {k} has no rising edge within T/4 of its place after {start:.4g} s")
        edges.append(nearest)
    return np.array(edges)


def duty_cycle(time_s, wave, level, begin_s, end_s):
    """Mean high time over whole periods (rise to rise) between begin_s and end_s, as a share."""
    rises = rising_edges(time_s, wave, level)
    falls = falling_edges(time_s, wave, level)
    rises = rises[(rises >= begin_s) & (rises <= end_s)]
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise SimulationFailed(f"{inside.size} falling edges between rises at {first:.4g} and {second:.4g} s")
        shares.append((inside[0] - first) / (second - first))
    if not shares:
        raise SimulationFailed(f"no whole period between {begin_s:.4g} and {end_s:.4g} s")
    return float(np.mean(shares))


def midpoint_errors(early_s, middle_s, late_s, begin_s, end_s):
    """Middle edge less the mean of the two end edges, for every early edge from begin_s whose late edge comes by end_s.

    This is half of (middle - early) - (late - middle), so positive is a late midpoint.
    """
    early_s, middle_s, late_s = (np.asarray(edges, dtype=float) for edges in (early_s, middle_s, late_s))
    errors = []
    for early in early_s[early_s >= begin_s]:
        middle, late = middle_s[middle_s > early], late_s[late_s > early]
        if not middle.size or not late.size or late[0] > end_s:
            break
        if not middle[0] < late[0]:
            raise SimulationFailed(f"the midpoint edge at {middle[0]:.4g} s is not between the ends at {early:.4g} and {late[0]:.4g} s")
        errors.append(middle[0] - (early + late[0]) / 2)
    return np.array(errors)


def settled_midpoint(time_s, nodes, level, span, cycles=MEASURE_CYCLES):
    """Mean midpoint error over the last cycles of a span, from the falling edges of the early end, midpoint and late end.

    Their falls make the rising row clocks and the rising sense outputs on which the comparator decides.
    """
    edges = [falling_edges(time_s, nodes[:, k], level) for k in range(3)]
    errors = midpoint_errors(*edges, *span)
    if errors.size < cycles:
        raise SimulationFailed(f"{errors.size} edge triples between {span[0]:.4g} and {span[1]:.4g} s, not {cycles}")
    return float(np.mean(errors[-cycles:]))


def cycle_start(span, period_s):
    """Where the cycle of edges for DNL and INL may start: three periods before the span ends, once the trim has settled."""
    return max(span[0], span[1] - 3 * period_s)


def best_setting(errors_s):
    """The setting with the smallest |midpoint error|; a tie goes to the setting nearer 0."""
    if sorted(errors_s) != list(SETTINGS):
        raise ValueError(f"midpoint errors are needed at every setting {list(SETTINGS)}, not {sorted(errors_s)}")
    values = np.array([errors_s[setting] for setting in SETTINGS], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"midpoint errors are not all finite: {values}")
    return min(SETTINGS, key=lambda setting: (abs(errors_s[setting]), abs(setting)))


def cal_error_steps(picked, best):
    """Trim steps between the setting the search picked and the best one."""
    if picked not in SETTINGS or best not in SETTINGS:
        raise ValueError(f"settings {picked!r} and {best!r} must lie in {list(SETTINGS)}")
    return abs(picked - best)


def duty_extremes(duties):
    values = np.asarray(duties, dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise ValueError(f"duty list is empty or not finite: {duties}")
    return float(values.min()), float(values.max())


def window_span(time_s, window_n, level, after_s):
    """Open and close times of the spc's integration window (window_n low) after after_s."""
    opens = falling_edges(time_s, window_n, level)
    closes = rising_edges(time_s, window_n, level)
    opens = opens[opens > after_s]
    if not opens.size:
        return None, None
    closes = closes[closes > opens[0]]
    return opens[0], (closes[0] if closes.size else None)


def mean_delay(time_s, wave, reference, level, span):
    """Mean delay from each rising edge of reference inside span to the next rising edge of wave."""
    begin, end = span
    ref = rising_edges(time_s, reference, level)
    edge = rising_edges(time_s, wave, level)
    ref = ref[(ref >= begin) & (ref < end)]
    if not ref.size:
        raise SimulationFailed(f"no reference edge between {begin:.4g} and {end:.4g} s")
    after = [edge[edge > r][0] - r for r in ref if np.any(edge > r)]
    if not after:
        raise SimulationFailed(f"no edge follows the reference between {begin:.4g} and {end:.4g} s")
    return float(np.mean(after))


def edge_shift(time_s, wave, reference, level, first_span, second_span):
    """Mean delay of wave behind reference in the second span less that in the first."""
    return (mean_delay(time_s, wave, reference, level, second_span)
            - mean_delay(time_s, wave, reference, level, first_span))


def band_verdict(delays_s, period_s, drift_s=None, margin_s=BAND_MARGIN_S):
    """The delay to hand to pick_band once the edges followed so far fix its side of T and 1.3 T, else None.

    After the operating point the delay drifts by a few tens of ps over about five periods, by less
    each period, but the first two edges after the operating point pass at nearly the same delay
    before it starts to grow. A delay is taken once the last two changes are under SETTLED_S, or
    once both limits lie further away than the margin plus a few times the larger of them. A lone
    delay is weighed against drift_s, the last change seen at the band before, and without it
    three are needed. NaN (no edge within 1.3 T) is taken as it comes, because the drift only
    makes the line slower.
    """
    delays = np.asarray(delays_s, dtype=float)
    if not delays.size:
        return None
    last = delays[-1]
    if np.isnan(last):
        return last
    if delays.size < 3 and drift_s is None:
        return None
    change = np.max(np.abs(np.diff(delays[-3:]))) if delays.size > 1 else drift_s
    if change < lockpoint.SETTLED_S:
        return float(last)
    distance = min(abs(last - period_s), abs(last - lockpoint.SLOW_LIMIT * period_s))
    return float(last) if distance > margin_s + DRIFT_FACTOR * change else None


def lock_guess(vctrl_v, delay_s, period_s, log_slope_per_v):
    """vctrl for a delay of one period, with ln D taken as linear in vctrl at the given slope."""
    if not (np.isfinite(delay_s) and delay_s > 0 and log_slope_per_v < 0):
        raise ValueError(f"no guess from a delay of {delay_s!r} s and a slope of {log_slope_per_v!r} per V")
    return vctrl_v + np.log(period_s / delay_s) / log_slope_per_v


def settled_estimate(delays_s, largest_s=EXTRAPOLATE_S):
    """Settled line delay from the delays after the operating point, or None while they move too much.

    The first two edges after the operating point pass at nearly the same delay, and only then
    does the delay start to grow (2474, 2475, 2489, 2495 ps at tt), so nothing is taken before the
    fifth. The delay then closes in on its settled value by about half the remaining gap each
    period, so once the last two changes have the same sign, shrink, and the last is under
    largest_s, the rest of the approach is added as a geometric series (Aitken's extrapolation).
    Otherwise two changes in a row under SETTLED_S are taken as settled.
    """
    delays = np.asarray(delays_s, dtype=float)
    if delays.size < SETTLE_EDGES or not np.all(np.isfinite(delays[-3:])):
        return None
    last, before = delays[-1] - delays[-2], delays[-2] - delays[-3]
    if abs(last) < largest_s and last * before > 0 and abs(last) < 0.8 * abs(before):
        return float(delays[-1] + last * last / (before - last))
    return float(delays[-1]) if max(abs(last), abs(before)) < lockpoint.SETTLED_S else None


def next_edge(edges_s, after_s, period_s):
    """The first edge at or after after_s, predicted from the last edge seen one period apart."""
    edges = np.asarray(edges_s, dtype=float)
    if not edges.size:
        raise SimulationFailed("no edge to predict from")
    last = edges[-1]
    return last + max(np.ceil((after_s - last) / period_s - 1e-9), 0) * period_s


def window_plan(b_rises_s, earliest_s, settled_s, period_s, lead_s=RELEASE_LEAD_S):
    """Release time and predicted opening of the next comparator window.

    The window opens on the first rise of b after the release. The release comes lead_s ahead of
    that rise, no earlier than earliest_s (reset long enough), and the rise no earlier than
    settled_s (the trim settled).
    """
    opening = next_edge(b_rises_s, max(earliest_s + lead_s, settled_s), period_s)
    return opening - lead_s, opening


def settle_spread(time_s, nodes, level, spans, period_s, cycles=MEASURE_CYCLES):
    """Largest change of the midpoint error over the cycles read at each setting, a check that one period settles the trim."""
    spread = 0.0
    for setting, span in spans.items():
        edges = [falling_edges(time_s, nodes[:, k], level) for k in range(3)]
        errors = midpoint_errors(*edges, *span)[-cycles:]
        if errors.size < cycles:
            raise SimulationFailed(f"{errors.size} edge triples at setting {setting}, not {cycles}")
        spread = max(spread, float(np.ptp(errors)))
    return spread


# recorded sense outputs

def quiet_phase(time_s, waves, level, span, period_s):
    """Phase (mod period) farthest from every crossing of the waves inside span.

    The recorded periods start there, so the replay's seam and its setting changes fall where
    every sense output sits at a rail.
    """
    crossings = []
    for k in range(waves.shape[1]):
        for edges in (rising_edges(time_s, waves[:, k], level), falling_edges(time_s, waves[:, k], level)):
            crossings.extend(edges[(edges >= span[0]) & (edges <= span[1])])
    if not crossings:
        raise SimulationFailed(f"no sense output crosses {level:.3g} V between {span[0]:.4g} and {span[1]:.4g} s")
    phases = np.sort(np.mod(crossings, period_s))
    gaps = np.diff(np.append(phases, phases[0] + period_s))
    widest = int(np.argmax(gaps))
    return float(np.mod(phases[widest] + gaps[widest] / 2, period_s))


def recorded_start(span, seam_s, period_s, cycles=RECORD_CYCLES):
    """Start of the last cycles whole periods of span on the grid seam_s + k T."""
    start = seam_s + (np.floor((span[1] - seam_s) / period_s) - cycles) * period_s
    if start < span[0]:
        raise SimulationFailed(f"under {cycles} whole periods between {span[0]:.4g} and {span[1]:.4g} s")
    return float(start)


def sense_periods(time_s, waves, start_s, period_s, cycles=RECORD_CYCLES):
    """One period of each sense output, the mean of the cycles periods from start_s on the union of their time points."""
    tables = []
    for k in range(waves.shape[1]):
        periods = [mux.one_period(time_s, waves[:, k], start_s + n * period_s, period_s) for n in range(cycles)]
        grid = np.unique(np.round(np.concatenate([points for points, _ in periods]), 14))
        tables.append((grid, np.mean([np.interp(grid, *period) for period in periods], axis=0)))
    return tables


def check_recording(tables, vdd, period_s):
    """Each recorded period spans 0 to period_s, rises in time, crosses vdd/2 both ways, starts at a rail and meets its own start."""
    for setting, waves in tables.items():
        if len(waves) != len(lockpoint.SENSE_PINS):
            raise SimulationFailed(f"setting {setting} holds {len(waves)} waves, not {len(lockpoint.SENSE_PINS)}")
        for pin, (time_s, volts) in zip(lockpoint.SENSE_PINS, waves):
            if (len(time_s) < 4 or np.any(np.diff(time_s) <= 0) or abs(time_s[0]) > 1e-15
                    or abs(time_s[-1] - period_s) > 1e-15 or not np.all(np.isfinite(volts))):
                raise SimulationFailed(f"{pin} at setting {setting} is not one period of time and voltage")
            if SEAM_JUMP * vdd < volts[0] < (1 - SEAM_JUMP) * vdd:
                raise SimulationFailed(f"{pin} at setting {setting} starts at {volts[0]:.3f} V, inside an edge")
            if abs(volts[-1] - volts[0]) > SEAM_JUMP * vdd:
                raise SimulationFailed(f"{pin} at setting {setting} jumps {abs(volts[-1] - volts[0]) * 1e3:.1f} mV at the seam")
            mux.phase_edges(time_s, volts, vdd / 2, period_s)


def table_midpoint(waves, level, period_s):
    """Midpoint error of the rising sense outputs in one recorded period, read on three copies of it."""
    edges = []
    for time_s, volts in waves:
        repeated = np.concatenate([time_s[:-1] + k * period_s for k in range(3)] + [[3 * period_s]])
        values = np.concatenate([volts[:-1]] * 3 + [[volts[-1]]])
        edges.append(rising_edges(repeated, values, level))
    errors = midpoint_errors(*edges, 0.0, 3 * period_s)
    if not errors.size:
        raise SimulationFailed("no whole edge triple in a recorded period")
    return float(np.mean(errors))


def pwl_source(name, node, time_s, volts, period_s):
    """A behavioural source that repeats one recorded period, as mux.phase_source writes them."""
    pairs = [f"{t:.9g}, {v:.5g}" for t, v in zip(time_s, volts)]
    rows = ",\n+ ".join(", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))
    return f"b{name} {node} 0 v = pwl(time - {period_s:.6g} * floor(time / {period_s:.6g}),\n+ {rows})\n"


def replay_body(vdd, tables, period_s, first):
    """spc alone on the recorded sense outputs, one source a pin and setting, gated by vgate_NAME (0 or 1)."""
    lines = [f"vdd vdd 0 {vdd}",
             f"xspc {' '.join(lockpoint.SENSE_PINS)} spc_swap spc_rst spc_strobe spc_out 0 vdd 0 spc",
             "xwire_out spc_out 0 cparasitic c=5f",
             lockpoint.code_drivers(SPC_PINS)]
    for setting in sorted(tables):
        name = setting_name(setting)
        lines.append(f"vgate_{name} gate_{name} 0 {int(setting == first)}")
        for pin, (time_s, volts) in zip(lockpoint.SENSE_PINS, tables[setting]):
            lines.append(pwl_source(f"{pin}_{name}", f"{pin}_{name}", time_s, volts, period_s))
    for pin in lockpoint.SENSE_PINS:
        terms = " + ".join(f"v(gate_{setting_name(s)}) * v({pin}_{setting_name(s)})" for s in sorted(tables))
        lines.append(f"b{pin} {pin} 0 v = {terms}")
    return "\n".join(lines) + "\n"


def spc_reading(level_v, vdd):
    """spc_out after the strobe as 0 or 1; a level between the rails is a failure."""
    if not (level_v < 0.1 * vdd or level_v > 0.9 * vdd):
        raise SimulationFailed(f"spc_out sits at {level_v:.3f} V after the strobe")
    return int(level_v > vdd / 2)


def steady_phases(time_s, waves, level, end_s, period_s):
    """Phases 0 to 31 over two periods ending by end_s, on the clock's own period grid, for the mux part.

    Returns the mean period of each node as mux.two_periods gives it, the rising and falling
    phases from mux.last_edges, and how far the edges moved in a period.
    """
    inside = time_s <= end_s
    time_s, waves = time_s[inside], waves[inside]
    start = (np.floor(end_s / period_s) - 2) * period_s
    if start < period_s:
        raise SimulationFailed(f"under three periods of line before {end_s:.4g} s")
    edges = np.array([mux.last_edges(time_s, waves[:, k], level, period_s) for k in range(waves.shape[1])])
    phases = [mux.two_periods(time_s, waves[:, k], start, period_s) for k in range(waves.shape[1])]
    return phases, edges[:, :2], float(edges[:, 2].max())


def sel_settling(time_s, phases, level, first_span, second_span):
    """Move of phase 5 against the mean of phases 4 and 6 between two spans with the select held."""
    shifts = [edge_shift(time_s, phases[:, 1], phases[:, k], level, first_span, second_span) for k in (0, 2)]
    return float(np.mean(shifts))


# the sample's decks

class TrimmedLine(lockpoint.LineSession):
    def set_trim(self, setting):
        codes = trim_codes(setting)
        self.set(**{f"vset_{pin}": self.vdd * bit for pin, bit in zip(lockpoint.CODE_PINS[2:], codes)})

    # band and lock

    def band_delay(self, settle_cycles, drift_s=None, margin_s=BAND_MARGIN_S):
        """Line delay at the present band and its last change, followed edge by edge until band_verdict takes it."""
        if self.time_s == 0:
            self.run_to(lockpoint.START_CYCLES * self.period_s)
        begin = self.time_s + settle_cycles * self.period_s
        finished = np.array([])
        for _ in range(BAND_CYCLES):
            self.run_to(self.time_s + self.period_s)
            time_s, waves = self.waves(self.saved[:2])
            level = self.vdd / 2
            launched = rising_edges(time_s, waves[:, 0], level)
            launched = launched[launched >= begin]
            if not rising_edges(time_s, waves[:, 1], level).size:
                if launched.size and self.time_s > launched[0] + lockpoint.SLOW_LIMIT * self.period_s + margin_s:
                    found = np.nan
                    break
                continue
            starts, delays = lockpoint.paired_delays(time_s, waves[:, 0], waves[:, 1], level)
            finished = delays[starts >= begin]
            pending = launched[launched > (starts[starts >= begin][-1] if finished.size else -1)]
            late = pending.size and self.time_s > pending[0] + lockpoint.SLOW_LIMIT * self.period_s + margin_s
            found = band_verdict(np.append(finished, np.nan) if late else finished, self.period_s, drift_s, margin_s)
            if found is not None:
                break
        else:
            raise SimulationFailed(f"the delay at band {self.band} was not settled after {BAND_CYCLES} periods")
        self.probes[(self.band, round(self.vctrl, 6))] = found
        return found, (np.max(np.abs(np.diff(finished[-3:]))) if finished.size > 1 else drift_s)

    def find_band(self, band_step_s, bias_s):
        """The sequencer's band search at the preset, each probe as long as its verdict needs.

        The search runs at band_step_s, which puts the delay up to bias_s off the one at the
        measuring step, so a verdict also keeps bias_s clear of T and 1.3 T. A delay that
        settles closer than that to either sends the search back to the measuring step.
        """
        measuring = self.step_s
        self.step_s = band_step_s
        try:
            self.set_vctrl(self.vdd / 2)
            delays, drift = [], None
            for band in lockpoint.BANDS:
                self.set_band(band)
                found, drift = self.band_delay(0 if band == lockpoint.BANDS[0] else lockpoint.BAND_SETTLE_CYCLES,
                                               drift, BAND_MARGIN_S + bias_s)
                delays.append(found)
                if not found <= lockpoint.SLOW_LIMIT * self.period_s:
                    break
        finally:
            self.step_s = measuring
        limits = np.array([1, lockpoint.SLOW_LIMIT]) * self.period_s
        near = [d for d in delays if np.isfinite(d) and np.min(np.abs(limits - d)) < bias_s]
        if near and band_step_s != measuring:
            self.probes.clear()
            return self.find_band(measuring, 0.0)
        self.band_step_s = band_step_s
        return lockpoint.pick_band(delays, self.period_s)

    def lock_delay(self):
        """Settled line delay at the present control from the first edges after the operating point."""
        if self.time_s == 0:
            self.run_to(lockpoint.START_CYCLES * self.period_s)
        for _ in range(LOCK_CYCLES):
            self.run_to(self.time_s + self.period_s)
            time_s, waves = self.waves(self.saved[:2])
            if not rising_edges(time_s, waves[:, 1], self.vdd / 2).size:
                continue
            _, delays = lockpoint.paired_delays(time_s, waves[:, 0], waves[:, 1], self.vdd / 2)
            found = settled_estimate(delays)
            if found is not None:
                break
        else:
            raise SimulationFailed(f"the line delay was still moving after {LOCK_CYCLES} periods: "
                                   f"{np.round(delays * 1e12, 1)} ps")
        self.probes[(self.band, round(self.vctrl, 6))] = found
        return found

    def lock(self, band, log_slopes_per_v):
        """Settled line at the control where its delay is one period within LOCK_TOLERANCE_S.

        The first probe goes where the band probe's delay puts the lock at the corner's usual
        slope of ln D between the preset and the lock, the next goes from that probe at the
        corner's slope at the lock, and later ones use the secant on 1/D through the probes at the
        measuring step. A band probe at another step only seeds the first guess. The transient is
        left running at the last probe.
        """
        self.set_band(band)
        preset = self.probes.get((band, round(self.vdd / 2, 6)), np.nan)
        coarse = self.band_step_s != self.step_s
        # the line runs about 10 ps faster at the measuring step than at the band search's 50 ps
        anchor = {self.vdd / 2: preset + (BAND_STEP_SHIFT_S if coarse else 0.0)}
        points = {} if coarse or not np.isfinite(preset) else dict(anchor)
        low, high = lockpoint.WINDOW_V, self.vdd - lockpoint.WINDOW_V
        for probes in range(1, lockpoint.LOCK_TRIES + 2):
            seen = points or anchor
            if len(seen) < 2:
                (v, d), = seen.items()
                slope = log_slopes_per_v[1] if points else log_slopes_per_v[0]
                target = lock_guess(v, d, self.period_s, slope) if np.isfinite(d) else v
            else:
                target = lockpoint.lock_estimate(list(seen), list(seen.values()), self.period_s)
            target = float(np.clip(target, low, high))
            if any(abs(target - v) < 1e-4 for v in points):
                target += 2e-3 if points[min(points, key=lambda v: abs(v - target))] > self.period_s else -2e-3
            self.set_vctrl(target)
            points[target] = self.lock_delay()
            if abs(points[target] - self.period_s) < lockpoint.LOCK_TOLERANCE_S:
                return target, points[target], probes
        raise SimulationFailed(f"no lock within {lockpoint.LOCK_TOLERANCE_S * 1e12:.0f} ps after "
                               f"{len(points)} probes: {[(round(v, 4), round(d * 1e12, 1)) for v, d in points.items()]}")


class MismatchSession(TrimmedLine):
    """The line with spc on the interpolator's sense outputs and rx's bypass load, its inputs stepped between runs.

    Every figure of the line comes from this one deck. The kit's mismatch draws change with any
    instance added to or taken from a netlist, so another deck is another sample. spc stays in
    the deck, held in reset, as the sense outputs' load and so that the draws stay those of the
    sample; its decisions are taken in ComparatorReplay.
    """

    def __init__(self, folder, vdd, period_s=lockpoint.PERIOD_S, duty=0.5, step_s=STEP_S, extra=""):
        comparator = (f"xspc {' '.join(lockpoint.SENSE_PINS)} spc_swap spc_rst spc_strobe spc_out 0 vdd 0 spc\n"
                      "xwire_out spc_out 0 cparasitic c=5f\n")
        saved = PHASE_NODES[1:32] + INTERP_NODES + SENSE_NODES
        super().__init__(folder, "mismatch", vdd, period_s, lockpoint.code_drivers(SPC_PINS) + extra, saved,
                         comparator, duty)
        # The lock search runs at the measuring step too, because the line delay at one control
        # moved by about 11 ps between 50 and 20 ps ceilings.
        self.step_s = step_s
        self.set(vset_spc_rst=vdd)
        self.vectors = [PHASE_NODES[0], PHASE_NODES[32]] + saved
        self.setting = 0
        self.spans = {}
        self.moves = {}
        self.seam_s = 0.0

    # trim

    def move_to(self, setting):
        """Step the trim, closing the last setting's span; the new one opens once it has settled."""
        if self.time_s == 0:
            raise SimulationFailed("the line must be locked before the trim moves")
        if setting in self.spans:
            raise ValueError(f"setting {setting} was already measured")
        if self.setting in self.spans and self.spans[self.setting][1] is None:
            self.spans[self.setting][1] = self.time_s
        settle = 0
        if setting != self.setting:
            self.set_trim(setting)
            self.setting = setting
            self.moves[setting] = self.time_s
            settle = TRIM_SETTLE_CYCLES
        self.spans[setting] = [self.time_s + settle * self.period_s, None]

    def probe(self, setting, cycles=RECORD_CYCLES):
        """Hold a setting for a period to settle and then for whole periods on the seam grid, to read and record it."""
        self.move_to(setting)
        start = self.seam_s + np.ceil((self.spans[setting][0] - self.seam_s) / self.period_s) * self.period_s
        self.run_to(start + (cycles + PROBE_MARGIN_CYCLES) * self.period_s)

    def hold_steady(self):
        """Setting 0 from the lock on, until no tap moves by more than mux.PERIODIC_S a period.

        Returns the number of periods held.
        """
        self.move_to(0)
        begin = self.time_s
        for cycles in range(HOLD_CYCLES, HOLD_CYCLE_LIMIT + 1):
            self.run_to(begin + cycles * self.period_s)
            time_s, waves = self.waves(PHASE_NODES[:32])
            *_, moving_s = steady_phases(time_s, waves, self.vdd / 2, self.time_s, self.period_s)
            if moving_s < mux.PERIODIC_S:
                return cycles
        raise SimulationFailed(f"the taps still moved by {moving_s * 1e12:.2f} ps a period "
                               f"{HOLD_CYCLE_LIMIT} periods after the lock")

    def record(self, order=RECORD_ORDER):
        """Setting 0 until the taps are steady, then every other setting for RECORD_CYCLES on the grid of the quiet phase."""
        if order[0] != 0 or sorted(order) != list(SETTINGS):
            raise ValueError(f"the settings must be recorded from 0, each once, not {order}")
        held = self.hold_steady()
        time_s, waves = self.waves(SENSE_NODES)
        self.seam_s = quiet_phase(time_s, waves, self.vdd / 2, (self.spans[0][0], self.time_s), self.period_s)
        for setting in order[1:]:
            self.probe(setting)
        self.finish()
        return held

    def finish(self):
        if self.spans[self.setting][1] is None:
            self.spans[self.setting][1] = self.time_s

    def table(self):
        """Waves of the whole run: time, phases 0 to 32, na, nm, nb and the three sense outputs."""
        time_s, waves = self.waves(self.vectors)
        order = [self.vectors.index(node) for node in PHASE_NODES + INTERP_NODES + SENSE_NODES]
        return time_s, waves[:, order[:PHASES]], waves[:, order[PHASES:PHASES + 3]], waves[:, order[PHASES + 3:]]


class ComparatorReplay(lockpoint.Session):
    """spc alone, fed with one recorded period of the sense outputs at each trim setting, repeated.

    Its netlist is not the line deck's, so the comparator draws its own mismatch, which the input
    swap cancels. A setting is switched at the seam of the recorded periods, where every sense
    output sits at a rail, and only while spc is in reset.
    """

    def __init__(self, folder, vdd, tables, period_s=lockpoint.PERIOD_S, step_s=REPLAY_STEP_S, first=0):
        check_recording(tables, vdd, period_s)
        self.vdd = vdd
        self.period_s = period_s
        self.tables = tables
        saved = SENSE_NODES + ["v(xspc.window_n)", "v(spc_out)"]
        super().__init__(folder, "spc_replay", replay_body(vdd, tables, period_s, first), saved, step_s)
        # KLU finds no operating point for spc alone (every gmin and source step fails), Sparse does
        self.command("option sparse")
        self.set(vset_spc_rst=vdd)
        self.setting = first
        self.selected_s = 0.0
        self.reset_s = 0.0
        self.windows = []
        self.readings = []

    def select(self, setting):
        """Switch the sources to a setting at the next seam."""
        if setting == self.setting:
            return
        if setting not in self.tables:
            raise ValueError(f"setting {setting} was not recorded")
        if self.time_s > 0:
            self.run_to((np.floor(self.time_s / self.period_s) + 1) * self.period_s)
        self.set(**{f"vgate_{setting_name(other)}": int(other == setting) for other in self.tables})
        self.setting = setting
        self.selected_s = self.time_s

    def b_rises(self):
        if self.time_s == 0:
            self.run_to(REPLAY_START_CYCLES * self.period_s)
        time_s, waves = self.waves([SENSE_NODES[-1]])
        rises = rising_edges(time_s, waves[:, 0], self.vdd / 2)
        if not rises.size:
            raise SimulationFailed(f"{lockpoint.SENSE_PINS[-1]} has not risen in the replay")
        return rises

    def compare(self, swap):
        """One comparator cycle: reset, one window of integration, strobe. Returns spc_out.

        spc_rst has been high since the last strobe ended (or since the start). The release comes
        RELEASE_LEAD_S ahead of a rise of b, once the reset has lasted RESET_S and the setting has
        been switched. rst_n reaches the clock gate about 0.45 ns after the release at ss. The
        window may open a period later than that rise, so its length is checked from window_n.
        """
        self.set(vset_spc_swap=self.vdd * swap)
        release, opening = window_plan(self.b_rises(), max(self.time_s, self.reset_s + RESET_S),
                                       self.selected_s, self.period_s)
        if release > self.time_s:
            self.run_to(release)
        released = self.time_s
        self.set(vset_spc_rst=0)
        self.run_to(opening + WINDOW_CYCLES * self.period_s + CLOSE_MARGIN_S)

        # the window closes a few gate delays after the rise of b, more at ss
        for _ in range(2 * int(self.period_s / CLOSE_STEP_S)):
            time_s, waves = self.waves(["v(xspc.window_n)"])
            opened, closed = window_span(time_s, waves[:, 0], self.vdd / 2, released)
            if closed is not None:
                break
            self.run_to(self.time_s + CLOSE_STEP_S)
        if opened is None or closed is None:
            raise SimulationFailed(f"spc window did not open and close after the release at {released:.4g} s")
        cycles = (closed - opened) / self.period_s
        if abs(cycles - WINDOW_CYCLES) > 0.1:
            raise SimulationFailed(f"spc window held {cycles:.2f} cycles, not {WINDOW_CYCLES}")

        self.set(vset_spc_strobe=self.vdd)
        self.run_to(self.time_s + STROBE_S)
        time_s, waves = self.waves(["v(spc_out)"])
        reading = spc_reading(waves[-1, 0], self.vdd)
        self.set(vset_spc_strobe=0, vset_spc_rst=self.vdd)
        self.reset_s = self.time_s
        self.windows.append((self.setting, swap, opened, closed, opening))
        return reading

    def decide(self, setting):
        """One decision of the search: spc_out with spc_swap 0 and then 1, as trim_search.decision reads them."""
        self.select(setting)
        readings = (self.compare(0), self.compare(1))
        self.readings.append((setting, *readings))
        return trim_search.decision(*readings)

    def fidelity(self):
        """Largest difference between the midpoint error of the replayed inputs in each window and of its recording."""
        time_s, waves = self.waves(SENSE_NODES)
        level = self.vdd / 2
        worst = 0.0
        for setting, _, opened, closed, _ in self.windows:
            edges = [rising_edges(time_s, waves[:, k], level) for k in range(3)]
            replayed = midpoint_errors(*edges, opened, closed)
            if replayed.size < WINDOW_CYCLES - 1:
                raise SimulationFailed(f"{replayed.size} replayed edge triples in a window at setting {setting}")
            recorded = table_midpoint(self.tables[setting], level, self.period_s)
            worst = max(worst, float(np.max(np.abs(replayed - recorded))))
        return worst


class MuxSession(TrimmedLine):
    """The line with mux32, obuf and its 100 fF load on the mux taps, for finding 4's check.

    This deck's netlist differs from the matrix deck's, so its mismatch draws are another sample's.
    The check is a load effect within one transient and needs no particular sample.
    """

    def __init__(self, folder, vdd, period_s=lockpoint.PERIOD_S, duty=0.5):
        taps = " ".join(f"mtap{k}" for k in range(32))
        extra = f"""
xmux32 {taps} clk sel0 sel1 sel2 sel3 sel4 0 0 mux_out vdd 0 mux32
xobuf mux_out clk_out vdd 0 obuf
cload clk_out 0 100f
{lockpoint.code_drivers(SEL_PINS)}"""
        nodes = [PHASE_NODES[SEL_PHASE - 1], PHASE_NODES[SEL_PHASE], PHASE_NODES[SEL_PHASE + 1], "v(xmux32.tree)"]
        super().__init__(folder, "select", vdd, period_s, extra, nodes, duty=duty)

    def set_sel(self, sel):
        """Drive the select as the logic does, in Gray code."""
        gray = sel ^ (sel >> 1)
        self.set(**{f"vset_sel{bit}": self.vdd * (gray >> bit & 1) for bit in range(5)})

    def sel_shift(self):
        """Phase 5's edge with sel = 21 less with sel = 5, the tree output's move, and what settling adds.

        Phase 5 is taken against the mean of phases 4 and 6, and the select goes from 5 to 21 and
        back to 5, so the move is the middle span against the mean of the two outer ones. The line
        is still settling after the operating point (phase 5 moves by 2 to 5 ps against its
        neighbours between three and five periods in at tt), and the return cancels what of that
        is linear. The select is retimed on the tree's own edges, so each span leaves it two
        periods to act. The tree output is checked rather than clk_out, because the clock switch
        starts from whatever state the operating point gave it and can pass both clocks for a few
        periods. The first span starts five periods in, because at ss the tree's first edges after
        the operating point came up to 0.75 ns late.
        """
        spans = []
        for sel in (SEL_LOW, SEL_HIGH, SEL_LOW):
            self.set_sel(sel)
            begin = SEL_START_CYCLES * self.period_s if not spans else self.time_s + SEL_ACT_CYCLES * self.period_s
            spans.append((begin, begin + SEL_SPAN_CYCLES * self.period_s))
            self.run_to(spans[-1][1])
        self.run_to(self.time_s + self.period_s / 2)
        time_s, waves = self.waves([PHASE_NODES[0]] + PHASE_NODES[SEL_PHASE - 1:SEL_PHASE + 2] + ["v(xmux32.tree)"])
        level = self.vdd / 2
        first, second, third = spans
        delays = np.array([[mean_delay(time_s, waves[:, 2], waves[:, k], level, span) for span in spans]
                           for k in (1, 3)]).mean(axis=0)
        shift = delays[1] - (delays[0] + delays[2]) / 2
        out_move = edge_shift(time_s, waves[:, 4], waves[:, 0], level, first, second) % self.period_s
        early = (3 * self.period_s, (3 + SEL_SPAN_CYCLES) * self.period_s)
        settling = sel_settling(time_s, waves[:, 1:4], level, early, first)
        return shift, out_move, settling, delays[1] - delays[0]


# bench

def options(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m whitap.mismatch")
    parser.add_argument("--duty", type=float, default=0.5, help="reference clock's high share (default 0.5)")
    parser.add_argument("--select", action="store_true", help="the select check alone, in a deck of its own")
    args = parser.parse_args(argv)
    if not 0.3 < args.duty < 0.7:
        parser.error(f"reference duty {args.duty} is outside 0.3 to 0.7")
    return args


def process_seconds(pid):
    """CPU seconds that a running process has used so far, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def select_check(folder, vdd, process, period_s, duty):
    """Phase 5's move between sel 5 and sel 21, with mux32 on the taps of a line locked in the same deck."""
    with MuxSession(folder, vdd, period_s, duty) as check:
        band = check.find_band(BAND_STEP_S, BAND_STEP_BIAS_S)
        lock_v, _, _ = check.lock(band, LOCK_LOG_SLOPE_PER_V.get(process, LOCK_LOG_SLOPE_PER_V["tt"]))
        check.set_vctrl(lock_v)
        shift_s, out_move_s, settling_s, one_way_s = check.sel_shift()
        sel_sim_s = check.simulated_s

    # 16 steps is half a period, so the move is only known modulo T
    expected = (SEL_HIGH - SEL_LOW) * period_s / 32
    if abs(out_move_s - expected) > period_s / 16:
        raise SimulationFailed(f"the mux tree moved {out_move_s * 1e12:.0f} ps for sel 5 to 21, not about {expected * 1e12:.0f} ps")
    report(band=band, lock_vctrl_v=lock_v, sel_shift_ps=abs(shift_s) * 1e12, sel_shift_signed_ps=shift_s * 1e12,
           sel_one_way_ps=one_way_s * 1e12, sel_settling_ps=settling_s * 1e12, sel_sim_ns=sel_sim_s * 1e9)


def main(argv=None):
    args = options(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    netlist = os.environ["SIGNOFF_NETLIST"]
    period_s = lockpoint.PERIOD_S
    level = vdd / 2
    if args.select:
        select_check(folder, vdd, process, period_s, args.duty)
        return
    started = time.monotonic()
    extra = mux.gate_load(netlist, "mux32", "clk_bypass", "clk", "bypass_load")
    devices = mux.rx_devices(netlist)

    # line deck: band, lock, then every setting recorded
    with MismatchSession(folder, vdd, period_s, args.duty, STEP_S, extra) as session:
        pid = session.process.pid
        rx_values = mux.read_prints(session.command(*mux.mismatch_prints(devices)), devices)
        band = session.find_band(BAND_STEP_S, BAND_STEP_BIAS_S)
        banded_s, band_step_s, band_core_s = session.simulated_s, session.band_step_s, process_seconds(pid)
        lock_v, lock_delay, lock_probes = session.lock(band, LOCK_LOG_SLOPE_PER_V.get(process, LOCK_LOG_SLOPE_PER_V["tt"]))
        for (probed, vctrl), delay in session.probes.items():
            sys.stderr.write(f"probe band {probed} vctrl {vctrl:.4f} V: delay {delay * 1e12:.1f} ps\n")
        report(band=band, lock_vctrl_v=lock_v, lock_probes=lock_probes,
               lock_delay_error_ps=(lock_delay - period_s) * 1e12)
        locked_s, lock_core_s = session.simulated_s, process_seconds(pid)
        held = session.record()
        time_s, phases, interp_nodes, sense = session.table()
        spans, moves, simulated_s = session.spans, session.moves, session.simulated_s
        line_core_s = process_seconds(pid)
    line_wall_s = time.monotonic() - started

    # comparator decks on the recorded sense outputs
    seam_s = session.seam_s
    starts = {setting: recorded_start(spans[setting], seam_s, period_s) for setting in SETTINGS}
    tables = {setting: sense_periods(time_s, sense, starts[setting], period_s) for setting in SETTINGS}
    replay_started = core_seconds()
    with ComparatorReplay(folder, vdd, tables, period_s) as replay:
        result = trim_search.search(replay.decide)
        readings, windows, replay_sim_s = replay.readings, replay.windows, replay.simulated_s
        fidelity_s = replay.fidelity()
    replay_core_s = core_seconds() - replay_started
    if fidelity_s > REPLAY_FIDELITY_S:
        raise SimulationFailed(f"the replayed sense outputs read {fidelity_s * 1e12:.2f} ps off their recording")

    errors = {setting: settled_midpoint(time_s, interp_nodes, level, spans[setting]) for setting in SETTINGS}
    sense_errors = {setting: settled_midpoint(time_s, vdd - sense, level, spans[setting]) for setting in SETTINGS}
    recorded = {setting: table_midpoint(tables[setting], level, period_s) for setting in SETTINGS}
    best = best_setting(errors)
    report(**{f"mid_{setting_name(setting)}_ps": errors[setting] * 1e12 for setting in SETTINGS})
    report(**{f"sense_mid_{setting_name(setting)}_ps": sense_errors[setting] * 1e12 for setting in SETTINGS})
    report(best_setting=best, trim_setting=result.setting, cal_error_steps=cal_error_steps(result.setting, best),
           cal_fail=int(result.fail), cal_done=int(result.done),
           mid_best_ps=errors[best] * 1e12, mid_trimmed_ps=errors[result.setting] * 1e12,
           sense_path_error_ps=(sense_errors[result.setting] - errors[result.setting]) * 1e12)
    report(trim_settle_ps=settle_spread(time_s, interp_nodes, level, {s: spans[s] for s in moves}, period_s) * 1e12,
           recorded_steady_ps=max(abs(recorded[s] - sense_errors[s]) for s in SETTINGS) * 1e12,
           replay_fidelity_ps=fidelity_s * 1e12, hold_cycles=held)
    lags = [(opened - opening, closed - opening - WINDOW_CYCLES * period_s) for *_, opened, closed, opening in windows]
    report(window_open_lag_ps=max(lag for lag, _ in lags) * 1e12, window_close_lag_ps=max(lag for _, lag in lags) * 1e12)
    for index, ((setting, unswapped, swapped), (_, answer)) in enumerate(zip(readings, result.tried), 1):
        report(**{f"decision{index}_setting": setting, f"decision{index}_spc_out0": unswapped,
                  f"decision{index}_spc_out1": swapped, f"decision{index}": answer})

    untrimmed_end, trimmed_end = spans[0][1], spans[result.setting][1]
    untrimmed = spacing.measure(cycle_edges(time_s, phases, level, cycle_start(spans[0], period_s), period_s), period_s)
    trimmed = spacing.measure(cycle_edges(time_s, phases, level, cycle_start(spans[result.setting], period_s), period_s),
                              period_s)
    report(dnl_lsb=trimmed.dnl_lsb, inl_lsb=trimmed.inl_lsb,
           dnl_untrimmed_lsb=untrimmed.dnl_lsb, inl_untrimmed_lsb=untrimmed.inl_lsb,
           lock_error_ps=(trimmed.span_s - period_s) * 1e12)

    duty_begin = max(spans[result.setting][0], trimmed_end - DUTY_CYCLES * period_s - period_s / 2)
    duties = [duty_cycle(time_s, phases[:, k], level, duty_begin, trimmed_end) for k in range(PHASES)]
    report(**{f"duty_ph{k}_pct": 100 * duty for k, duty in enumerate(duties)})
    low, high = duty_extremes(duties)
    report(phase_duty_min_pct=100 * low, phase_duty_max_pct=100 * high)

    # the untrimmed line for the mux part
    taps, tap_edges, moving_s = steady_phases(time_s, phases[:, :32], level, untrimmed_end, period_s)
    if moving_s > mux.PERIODIC_S:
        raise SimulationFailed(f"the phase edges still moved by {moving_s * 1e12:.2f} ps a period at setting 0")
    tap_duty = mux.duty_of(tap_edges[:, 0], tap_edges[:, 1], period_s)
    report(tap_duty_min_pct=tap_duty.min(), tap_duty_max_pct=tap_duty.max(), tap_moving_ps=moving_s * 1e12)

    mux_started, mux_core_started = time.monotonic(), core_seconds()
    report(**mux.replay(folder, vdd, taps, rx_values, period_s, args.duty))
    mux_wall_s, mux_core_s = time.monotonic() - mux_started, core_seconds() - mux_core_started

    report(duty_in_pct=100 * args.duty, step_ps=STEP_S * 1e12, band_step_ps=band_step_s * 1e12,
           band_sim_ns=banded_s * 1e9, lock_sim_ns=(locked_s - banded_s) * 1e9,
           record_sim_ns=(simulated_s - locked_s) * 1e9, line_sim_ns=simulated_s * 1e9,
           replay_sim_ns=replay_sim_s * 1e9,
           band_core_s=band_core_s, lock_core_s=lock_core_s - band_core_s, record_core_s=line_core_s - lock_core_s,
           line_core_s=line_core_s, replay_core_s=replay_core_s, mux_core_s=mux_core_s,
           line_wall_s=line_wall_s, mux_wall_s=mux_wall_s, wall_s=time.monotonic() - started,
           core_s=core_seconds())


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError) as failure:
        sys.stderr.write(f"mismatch bench failed: {failure}\n")
        sys.exit(1)
