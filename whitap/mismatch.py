"""Mismatch bench: the line with the comparator on the interpolator's sense outputs, one mismatch sample."""

import os
import sys
import time
from pathlib import Path

import numpy as np

from whitap import lockpoint, spacing, trim_search
from whitap.sim import SimulationFailed, falling_edges, rising_edges

PHASES = 33
SETTINGS = trim_search.SETTINGS
WINDOW_CYCLES = 8
RESET_CYCLES = 1
SETTLE_CYCLES = 2
MEASURE_CYCLES = 3
RELEASE_LEAD_S = 0.5e-9
CLOSE_MARGIN_S = 0.3e-9
STROBE_S = 1.5e-9
STEP_S = 20e-12
DUTY_CYCLES = 4
SEL_LOW, SEL_HIGH = 5, 21
SEL_PHASE = 5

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


# the sample's decks

class TrimmedLine(lockpoint.LineSession):
    def set_trim(self, setting):
        codes = trim_codes(setting)
        self.set(**{f"vset_{pin}": self.vdd * bit for pin, bit in zip(lockpoint.CODE_PINS[2:], codes)})


class MismatchSession(TrimmedLine):
    """The line with spc on the interpolator's sense outputs, its inputs stepped between runs.

    Every figure but the select check comes from this one deck. The kit's mismatch draws change
    with any instance added to or taken from a netlist, so another deck is another sample.
    """

    def __init__(self, folder, vdd, period_s=lockpoint.PERIOD_S):
        comparator = ("xspc sense_a sense_m sense_b spc_swap spc_rst spc_strobe spc_out 0 vdd 0 spc\n"
                      "xwire_out spc_out 0 cparasitic c=5f\n")
        saved = PHASE_NODES[1:32] + INTERP_NODES + SENSE_NODES + ["v(xspc.window_n)", "v(spc_out)"]
        super().__init__(folder, "mismatch", vdd, period_s, lockpoint.code_drivers(SPC_PINS), saved, comparator)
        # The comparator's reading moved by about 2 ps of interval difference between 50 and 20 ps
        # steps on its own bench, and the line delay at one control by about 11 ps here, so every
        # transient of this deck, the lock search's too, runs at a 20 ps ceiling.
        self.step_s = STEP_S
        self.set(vset_spc_rst=vdd)
        self.vectors = [PHASE_NODES[0], PHASE_NODES[32]] + saved
        self.setting = 0
        self.spans = {}
        self.windows = []
        self.readings = []

    def next_fall(self, after_s):
        """Predicted falling edge of sense_a, which clocks the window, at or after after_s."""
        time_s, waves = self.waves(["v(sense_a)"])
        falls = falling_edges(time_s, waves[:, 0], self.vdd / 2)
        if not falls.size:
            raise SimulationFailed("sense_a has not fallen yet")
        return falls[-1] + max(np.ceil((after_s - falls[-1]) / self.period_s), 1) * self.period_s

    def move_to(self, setting):
        """Step the trim, closing the last setting's span; the new one opens once it has settled."""
        if self.time_s == 0:
            self.steady_delay()
        if setting in self.spans:
            raise ValueError(f"setting {setting} was already measured")
        if self.setting in self.spans and self.spans[self.setting][1] is None:
            self.spans[self.setting][1] = self.time_s
        if setting != self.setting:
            self.set_trim(setting)
            self.setting = setting
        self.spans[setting] = [self.time_s + SETTLE_CYCLES * self.period_s, None]

    def probe(self, setting):
        """Hold a setting long enough to settle and to read its midpoint over a few cycles."""
        self.move_to(setting)
        self.run_to(self.time_s + (SETTLE_CYCLES + MEASURE_CYCLES + 0.5) * self.period_s)

    def finish(self):
        if self.spans[self.setting][1] is None:
            self.spans[self.setting][1] = self.time_s

    def compare(self, swap):
        """One comparator cycle at the present trim: reset, one window of integration, strobe. Returns spc_out."""
        self.set(vset_spc_rst=self.vdd, vset_spc_strobe=0, vset_spc_swap=self.vdd * swap)
        hold = SETTLE_CYCLES if self.spans[self.setting][0] > self.time_s else RESET_CYCLES
        fall = self.next_fall(self.time_s + hold * self.period_s + RELEASE_LEAD_S)
        self.run_to(fall - RELEASE_LEAD_S)
        released = self.time_s
        self.set(vset_spc_rst=0)
        self.run_to(fall + WINDOW_CYCLES * self.period_s + CLOSE_MARGIN_S)

        time_s, waves = self.waves(["v(xspc.window_n)"])
        opened, closed = window_span(time_s, waves[:, 0], self.vdd / 2, released)
        if closed is None:
            self.run_to(self.time_s + self.period_s)
            time_s, waves = self.waves(["v(xspc.window_n)"])
            opened, closed = window_span(time_s, waves[:, 0], self.vdd / 2, released)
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
        self.windows.append((self.setting, swap, opened, closed))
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

    def __init__(self, folder, vdd, period_s=lockpoint.PERIOD_S):
        taps = " ".join(f"mtap{k}" for k in range(32))
        extra = f"""
xmux32 {taps} clk sel0 sel1 sel2 sel3 sel4 0 mux_out vdd 0 mux32
xobuf mux_out clk_out vdd 0 obuf
cload clk_out 0 100f
{lockpoint.code_drivers(SEL_PINS)}"""
        nodes = [PHASE_NODES[SEL_PHASE - 1], PHASE_NODES[SEL_PHASE], PHASE_NODES[SEL_PHASE + 1], "v(xmux32.tree)"]
        super().__init__(folder, "mux", vdd, period_s, extra, nodes)

    def set_sel(self, sel):
        self.set(**{f"vset_sel{bit}": self.vdd * (sel >> bit & 1) for bit in range(5)})

    def sel_shift(self):
        """Phase 5's edge with sel = 21 less with sel = 5, and the tree output's move as a check.

        Phase 5 is taken against the mean of phases 4 and 6, because the line is still settling
        after the operating point and moves every phase by a few ps over the run. The select is
        retimed on the tree's own edges, so each span leaves it two periods to act. The tree
        output is checked rather than clk_out, because the clock switch starts from whatever
        state the operating point gave it and can pass both clocks for a few periods. The first
        span starts five periods in, because at ss the tree's first edges after the operating
        point came up to 0.75 ns late and a span from three periods read a move of 1060 ps.
        """
        self.set_sel(SEL_LOW)
        first = (5 * self.period_s, 8 * self.period_s)
        self.run_to(first[1])
        self.set_sel(SEL_HIGH)
        second = (self.time_s + 2 * self.period_s, self.time_s + 5 * self.period_s)
        self.run_to(second[1] + self.period_s / 2)
        time_s, waves = self.waves([PHASE_NODES[0]] + PHASE_NODES[SEL_PHASE - 1:SEL_PHASE + 2] + ["v(xmux32.tree)"])
        level = self.vdd / 2
        shift = np.mean([edge_shift(time_s, waves[:, 2], waves[:, k], level, first, second) for k in (1, 3)])
        out_move = edge_shift(time_s, waves[:, 4], waves[:, 0], level, first, second) % self.period_s
        return shift, out_move


# bench

def report(**values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period_s = lockpoint.PERIOD_S
    level = vdd / 2
    started = time.monotonic()

    with MismatchSession(folder, vdd, period_s) as session:
        band = session.search_band()
        lock_v = session.lock_control(band)
        for (probed, vctrl), delay in session.probes.items():
            sys.stderr.write(f"probe band {probed} vctrl {vctrl:.4f} V: delay {delay * 1e12:.1f} ps\n")
        report(band=band, lock_vctrl_v=lock_v)
        locked_s = session.simulated_s
        locked_wall_s = time.monotonic() - started
        if session.band != band or abs(session.vctrl - lock_v) > 1e-6:
            session.set_band(band)
            session.set_vctrl(lock_v)

        # The tried settings are measured in their decisions' cycles, the rest in probes of their own.
        result = trim_search.search(session.decide)
        searched_s = session.simulated_s
        for setting in SETTINGS:
            if setting not in session.spans:
                session.probe(setting)
        session.finish()
        time_s, phases, interp_nodes, sense = session.table()
        spans, readings, simulated_s = session.spans, session.readings, session.simulated_s
    line_wall_s = time.monotonic() - started

    errors = {setting: settled_midpoint(time_s, interp_nodes, level, spans[setting]) for setting in SETTINGS}
    sense_errors = {setting: settled_midpoint(time_s, vdd - sense, level, spans[setting])
                    for setting in SETTINGS}
    best = best_setting(errors)
    report(**{f"mid_{setting_name(setting)}_ps": errors[setting] * 1e12 for setting in SETTINGS})
    report(**{f"sense_mid_{setting_name(setting)}_ps": sense_errors[setting] * 1e12 for setting in SETTINGS})
    report(best_setting=best, trim_setting=result.setting, cal_error_steps=cal_error_steps(result.setting, best),
           cal_fail=int(result.fail), cal_done=int(result.done),
           mid_best_ps=errors[best] * 1e12, mid_trimmed_ps=errors[result.setting] * 1e12,
           sense_path_error_ps=(sense_errors[result.setting] - errors[result.setting]) * 1e12)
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
    report(duty_min_pct=100 * low, duty_max_pct=100 * high)

    with MuxSession(folder, vdd, period_s) as mux:
        mux.set_band(band)
        mux.set_trim(result.setting)
        mux.set_vctrl(lock_v)
        shift_s, out_move_s = mux.sel_shift()
        simulated_s += mux.simulated_s

    # 16 steps is half a period, so the move is only known modulo T
    expected = (SEL_HIGH - SEL_LOW) * period_s / 32
    if abs(out_move_s - expected) > period_s / 16:
        raise SimulationFailed(f"the mux tree moved {out_move_s * 1e12:.0f} ps for sel 5 to 21, not about {expected * 1e12:.0f} ps")
    report(sel_shift_ps=abs(shift_s) * 1e12, sel_shift_signed_ps=shift_s * 1e12)
    report(step_ps=STEP_S * 1e12, lock_sim_ns=locked_s * 1e9, search_sim_ns=(searched_s - locked_s) * 1e9, sim_ns=simulated_s * 1e9,
           lock_wall_s=locked_wall_s, line_wall_s=line_wall_s, wall_s=time.monotonic() - started)


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError) as failure:
        sys.stderr.write(f"mismatch bench failed: {failure}\n")
        sys.exit(1)
