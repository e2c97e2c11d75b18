"""Mismatch bench: the line with the comparator on the interpolator's sense outputs, one mismatch sample."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from whitap import lockpoint, mux, spacing, trim_search
from whitap.sim import SimulationFailed, falling_edges, report, rising_edges

PHASES = 33
SETTINGS = trim_search.SETTINGS
STEP_S = 20e-12
DUTY_CYCLES = 4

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

# trim settings
TRIM_SETTLE_CYCLES = 1
MEASURE_CYCLES = 3
PROBE_CYCLES = 2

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


def settle_spread(time_s, nodes, level, spans, moves, period_s, cycles=PROBE_CYCLES):
    """Largest difference between the midpoint error read as an untried setting is read and the settled one.

    For each setting the search moved to, the error over the cycles a probe would read (from one
    period after the move) is set against the last MEASURE_CYCLES of the setting's span.
    """
    spread = 0.0
    for setting, moved_s in moves.items():
        early = (moved_s + TRIM_SETTLE_CYCLES * period_s,
                 moved_s + (TRIM_SETTLE_CYCLES + cycles + 0.5) * period_s)
        short = settled_midpoint(time_s, nodes, level, early, cycles)
        spread = max(spread, abs(short - settled_midpoint(time_s, nodes, level, spans[setting])))
    return spread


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


class MismatchSession(TrimmedLine):
    """The line with spc on the interpolator's sense outputs and rx's bypass load, its inputs stepped between runs.

    Every figure but the select check comes from this one deck. The kit's mismatch draws change
    with any instance added to or taken from a netlist, so another deck is another sample.
    """

    def __init__(self, folder, vdd, period_s=lockpoint.PERIOD_S, duty=0.5, step_s=STEP_S, extra=""):
        comparator = ("xspc sense_a sense_m sense_b spc_swap spc_rst spc_strobe spc_out 0 vdd 0 spc\n"
                      "xwire_out spc_out 0 cparasitic c=5f\n")
        saved = PHASE_NODES[1:32] + INTERP_NODES + SENSE_NODES + ["v(xspc.window_n)", "v(spc_out)"]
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
        self.windows = []
        self.readings = []
        self.reset_s = 0.0
        self.band_step_s = step_s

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

    # trim and comparator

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

    def probe(self, setting, cycles=PROBE_CYCLES):
        """Hold a setting for a period to settle and a few cycles to read its midpoint."""
        self.move_to(setting)
        self.run_to(self.time_s + (TRIM_SETTLE_CYCLES + cycles + 0.5) * self.period_s)

    def finish(self):
        if self.spans[self.setting][1] is None:
            self.spans[self.setting][1] = self.time_s

    def b_rises(self):
        time_s, waves = self.waves(["v(sense_b)"])
        rises = rising_edges(time_s, waves[:, 0], self.vdd / 2)
        if not rises.size:
            raise SimulationFailed("sense_b has not risen yet")
        return rises

    def compare(self, swap):
        """One comparator cycle at the present trim: reset, one window of integration, strobe. Returns spc_out.

        spc_rst has been high since the last strobe ended (or since the start). The release comes
        RELEASE_LEAD_S ahead of a rise of b, which opens the window, once the reset has lasted
        RESET_S and the trim has settled. rst_n reaches the clock gate about 0.45 ns after the
        release at ss, so a release 0.4 ns ahead of b left clk_count low for only 144 ps there,
        and the window's first flip-flop missed that edge.
        """
        self.set(vset_spc_swap=self.vdd * swap)
        release, opening = window_plan(self.b_rises(), max(self.time_s, self.reset_s + RESET_S),
                                       self.spans[self.setting][0], self.period_s)
        if release > self.time_s:
            self.run_to(release)
        released = self.time_s
        self.set(vset_spc_rst=0)
        self.run_to(opening + WINDOW_CYCLES * self.period_s + CLOSE_MARGIN_S)

        # the window closes a few gate delays after the rise of b, more at ss
        for _ in range(int(self.period_s / CLOSE_STEP_S)):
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
        level = waves[-1, 0]
        if not (level < 0.1 * self.vdd or level > 0.9 * self.vdd):
            raise SimulationFailed(f"spc_out sits at {level:.3f} V after the strobe")
        self.set(vset_spc_strobe=0, vset_spc_rst=self.vdd)
        self.reset_s = self.time_s
        self.windows.append((self.setting, swap, opened, closed, opening))
        return int(level > self.vdd / 2)

    def decide(self, setting):
        """One decision of the search: spc_out with spc_swap 0 and then 1, as trim_search.decision reads them."""
        self.move_to(setting)
        readings = (self.compare(0), self.compare(1))
        self.readings.append((setting, *readings))
        return trim_search.decision(*readings)

    def table(self):
        """Waves of the whole run: time, phases 0 to 32, na, nm, nb and the three sense outputs."""
        time_s, waves = self.waves(self.vectors)
        order = [self.vectors.index(node) for node in PHASE_NODES + INTERP_NODES + SENSE_NODES]
        return time_s, waves[:, order[:PHASES]], waves[:, order[PHASES:PHASES + 3]], waves[:, order[PHASES + 3:]]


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
    args = parser.parse_args(argv)
    if not 0.3 < args.duty < 0.7:
        parser.error(f"reference duty {args.duty} is outside 0.3 to 0.7")
    return args


def main(argv=None):
    args = options(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    netlist = os.environ["SIGNOFF_NETLIST"]
    period_s = lockpoint.PERIOD_S
    level = vdd / 2
    started = time.monotonic()
    extra = mux.gate_load(netlist, "mux32", "clk_bypass", "clk", "bypass_load")
    devices = mux.rx_devices(netlist)

    with MismatchSession(folder, vdd, period_s, args.duty, STEP_S, extra) as session:
        rx_values = mux.read_prints(session.command(*mux.mismatch_prints(devices)), devices)
        band = session.find_band(BAND_STEP_S, BAND_STEP_BIAS_S)
        banded_s, band_step_s = session.simulated_s, session.band_step_s
        lock_v, lock_delay, lock_probes = session.lock(band, LOCK_LOG_SLOPE_PER_V.get(process, LOCK_LOG_SLOPE_PER_V["tt"]))
        for (probed, vctrl), delay in session.probes.items():
            sys.stderr.write(f"probe band {probed} vctrl {vctrl:.4f} V: delay {delay * 1e12:.1f} ps\n")
        report(band=band, lock_vctrl_v=lock_v, lock_probes=lock_probes,
               lock_delay_error_ps=(lock_delay - period_s) * 1e12)
        locked_s = session.simulated_s
        locked_wall_s = time.monotonic() - started

        # The tried settings are measured in their decisions' cycles, the rest in probes of their own.
        result = trim_search.search(session.decide)
        searched_s = session.simulated_s
        searched_wall_s = time.monotonic() - started
        for setting in SETTINGS:
            if setting not in session.spans:
                session.probe(setting)
        session.finish()
        time_s, phases, interp_nodes, sense = session.table()
        spans, readings, moves, simulated_s = session.spans, session.readings, session.moves, session.simulated_s
        lags = [(opened - opening, closed - opening - WINDOW_CYCLES * period_s)
                for *_, opened, closed, opening in session.windows]
    line_wall_s = time.monotonic() - started

    tried = {setting for setting, *_ in readings}
    errors = {setting: settled_midpoint(time_s, interp_nodes, level, spans[setting],
                                        MEASURE_CYCLES if setting in tried else PROBE_CYCLES)
              for setting in SETTINGS}
    sense_errors = {setting: settled_midpoint(time_s, vdd - sense, level, spans[setting],
                                              MEASURE_CYCLES if setting in tried else PROBE_CYCLES)
                    for setting in SETTINGS}
    best = best_setting(errors)
    report(**{f"mid_{setting_name(setting)}_ps": errors[setting] * 1e12 for setting in SETTINGS})
    report(**{f"sense_mid_{setting_name(setting)}_ps": sense_errors[setting] * 1e12 for setting in SETTINGS})
    report(best_setting=best, trim_setting=result.setting, cal_error_steps=cal_error_steps(result.setting, best),
           cal_fail=int(result.fail), cal_done=int(result.done),
           mid_best_ps=errors[best] * 1e12, mid_trimmed_ps=errors[result.setting] * 1e12,
           sense_path_error_ps=(sense_errors[result.setting] - errors[result.setting]) * 1e12)
    moved = {setting: moves[setting] for setting in tried if setting in moves}
    if moved:
        report(probe_settle_ps=settle_spread(time_s, interp_nodes, level, spans, moved, period_s) * 1e12)
    report(window_open_lag_ps=max(lag for lag, _ in lags) * 1e12, window_close_lag_ps=max(lag for _, lag in lags) * 1e12)
    for index, ((setting, unswapped, swapped), (_, answer)) in enumerate(zip(readings, result.tried), 1):
        report(**{f"decision{index}_setting": setting, f"decision{index}_spc_out0": unswapped,
                  f"decision{index}_spc_out1": swapped, f"decision{index}": answer})

    untrimmed_end, trimmed_end = spans[0][1], spans[result.setting][1]
    untrimmed = spacing.measure(cycle_edges(time_s, phases, level, untrimmed_end - 3 * period_s, period_s), period_s)
    trimmed = spacing.measure(cycle_edges(time_s, phases, level, trimmed_end - 3 * period_s, period_s), period_s)
    report(dnl_lsb=trimmed.dnl_lsb, inl_lsb=trimmed.inl_lsb,
           dnl_untrimmed_lsb=untrimmed.dnl_lsb, inl_untrimmed_lsb=untrimmed.inl_lsb,
           lock_error_ps=(trimmed.span_s - period_s) * 1e12)

    duties = [duty_cycle(time_s, phases[:, k], level, trimmed_end - DUTY_CYCLES * period_s - period_s / 2, trimmed_end)
              for k in range(PHASES)]
    report(**{f"duty_ph{k}_pct": 100 * duty for k, duty in enumerate(duties)})
    low, high = duty_extremes(duties)
    report(phase_duty_min_pct=100 * low, phase_duty_max_pct=100 * high)

    # the untrimmed line for the mux part
    taps, tap_edges, moving_s = steady_phases(time_s, phases[:, :32], level, untrimmed_end, period_s)
    if moving_s > mux.PERIODIC_S:
        raise SimulationFailed(f"the phase edges still moved by {moving_s * 1e12:.2f} ps a period at setting 0")
    tap_duty = mux.duty_of(tap_edges[:, 0], tap_edges[:, 1], period_s)
    report(tap_duty_min_pct=tap_duty.min(), tap_duty_max_pct=tap_duty.max(), tap_moving_ps=moving_s * 1e12)

    sel_started = time.monotonic()
    with MuxSession(folder, vdd, period_s, args.duty) as check:
        check.set_band(band)
        check.set_trim(result.setting)
        check.set_vctrl(lock_v)
        shift_s, out_move_s, settling_s, one_way_s = check.sel_shift()
        sel_sim_s = check.simulated_s

    # 16 steps is half a period, so the move is only known modulo T
    expected = (SEL_HIGH - SEL_LOW) * period_s / 32
    if abs(out_move_s - expected) > period_s / 16:
        raise SimulationFailed(f"the mux tree moved {out_move_s * 1e12:.0f} ps for sel 5 to 21, not about {expected * 1e12:.0f} ps")
    report(sel_shift_ps=abs(shift_s) * 1e12, sel_shift_signed_ps=shift_s * 1e12, sel_one_way_ps=one_way_s * 1e12,
           sel_settling_ps=settling_s * 1e12)
    sel_wall_s = time.monotonic() - sel_started

    mux_started = time.monotonic()
    report(**mux.replay(folder, vdd, taps, rx_values, period_s, args.duty))
    mux_wall_s = time.monotonic() - mux_started

    report(duty_in_pct=100 * args.duty, step_ps=STEP_S * 1e12, band_step_ps=band_step_s * 1e12,
           band_sim_ns=banded_s * 1e9, lock_sim_ns=(locked_s - banded_s) * 1e9,
           search_sim_ns=(searched_s - locked_s) * 1e9, probe_sim_ns=(simulated_s - searched_s) * 1e9,
           line_sim_ns=simulated_s * 1e9, sel_sim_ns=sel_sim_s * 1e9,
           lock_wall_s=locked_wall_s, search_wall_s=searched_wall_s - locked_wall_s, line_wall_s=line_wall_s,
           sel_wall_s=sel_wall_s, mux_wall_s=mux_wall_s, wall_s=time.monotonic() - started)


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError) as failure:
        sys.stderr.write(f"mismatch bench failed: {failure}\n")
        sys.exit(1)
