"""Matrix bench: spacing of the 33 phases after the spc's own trim search, one mismatch sample."""

import os
import sys
import time
from pathlib import Path

import numpy as np

from whitap import lockpoint, spacing
from whitap.sim import SimulationFailed, falling_edges, rising_edges

PHASES = 33
WINDOW_CYCLES = 16
SETTINGS = range(-3, 4)
SETTLE_CYCLES = 1.0
RELEASE_LEAD_S = 0.5e-9
CLOSE_MARGIN_S = 0.3e-9
STROBE_S = 1.5e-9
DUTY_CYCLES = 4
SEL_LOW, SEL_HIGH = 5, 21
SEL_PHASE = 5

SPC_PINS = ["spc_rst", "spc_strobe"]
SEL_PINS = [f"sel{bit}" for bit in range(5)]
PHASE_NODES = [f"v(xmatrix.ph{k})" for k in range(PHASES)]
SENSE_NODES = ["v(p0s)", "v(p2s)", "v(p4s)"]


# the calibration's search, as the logic runs it

def trim_codes(setting):
    """trim_e0, trim_e1, trim_l0, trim_l1 for a setting from -3 (earliest) to +3 (latest)."""
    if setting not in SETTINGS:
        raise ValueError(f"trim setting {setting} is outside -3..3")
    early, late = max(-setting, 0), max(setting, 0)
    return early & 1, early >> 1, late & 1, late >> 1


def direction(spc_out):
    """spc_out = 1 says phase 2 is late, so the search moves it earlier."""
    if spc_out not in (0, 1):
        raise ValueError(f"spc_out must be 0 or 1, not {spc_out!r}")
    return -1 if spc_out else 1


def calibrate(decide):
    """Three decisions over the seven settings; decide(setting) returns spc_out.

    Returns the setting, cal_fail and the (setting, spc_out) of each decision.
    """
    steps = []
    setting = 0
    for round_ in range(3):
        out = decide(setting)
        steps.append((setting, out))
        d = direction(out)
        if round_ == 0:
            setting = 2 * d
        elif round_ == 1:
            setting += d
    last = direction(steps[-1][1])
    failed = abs(setting) == 3 and last == np.sign(setting)
    return setting, bool(failed), steps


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


def midpoint_error(edges_s):
    """How far phase 2 sits from midway between phases 0 and 4 (positive is late)."""
    return float(edges_s[2] - (edges_s[0] + edges_s[4]) / 2)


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


class MatrixSession(TrimmedLine):
    """The line with spc and the next stages of the phase buffers, codes stepped between runs.

    Every figure but the select check comes from this one deck. The kit's mismatch draws change
    with any instance added to or taken from a netlist, so another deck is another sample.
    """

    def __init__(self, folder, vdd, period_s=lockpoint.PERIOD_S):
        # Only the taps that the spc reads carry the next stages of their buffers (pfd, fld,
        # clkmon and spc inputs), because every load on those taps sets what the spc sees.
        # No figure here reads the others.
        extra = f"""
xspc p0s p2s p4s spc_rst spc_strobe spc_out 0 vdd 0 spc
xwire_out spc_out 0 cparasitic c=5f
xnext_pfd p0 pfd_data pfd_clock vdd 0 pfd_tap
xnext_fld fld_clock p0 vdd 0 sg13g2_buf_1
xnext_fld_wire fld_clock 0 cparasitic c=2f
xnext_clkmon p0m alive vdd 0 clkmon
xnext_fld4 p4_n p4 vdd 0 sg13g2_inv_1
{lockpoint.code_drivers(SPC_PINS)}"""
        saved = PHASE_NODES[1:32] + ["v(xspc.window_n)", "v(spc_out)"] + SENSE_NODES
        super().__init__(folder, "matrix", vdd, period_s, extra, saved)
        self.set(vset_spc_rst=vdd)
        self.vectors = [PHASE_NODES[0], PHASE_NODES[32]] + saved
        self.windows = []


    def next_fall(self, after_s):
        """Predicted falling edge of phase 0 at or after after_s, from the edges so far."""
        time_s, waves = self.waves([PHASE_NODES[0]])
        falls = falling_edges(time_s, waves[:, 0], self.vdd / 2)
        if not falls.size:
            raise SimulationFailed("phase 0 has not fallen yet")
        return falls[-1] + max(np.ceil((after_s - falls[-1]) / self.period_s), 1) * self.period_s

    def decide(self, setting):
        """One spc decision at this trim: reset, 16 cycles of integration, strobe. Returns spc_out."""
        self.set(vset_spc_rst=self.vdd, vset_spc_strobe=0)
        self.set_trim(setting)
        if self.time_s == 0:
            self.steady_delay()
        fall = self.next_fall(self.time_s + SETTLE_CYCLES * self.period_s + RELEASE_LEAD_S)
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
        self.windows.append((setting, opened, closed))
        return int(level > self.vdd / 2)

    def phases(self):
        time_s, waves = self.waves(self.vectors)
        order = [self.vectors.index(node) for node in PHASE_NODES + SENSE_NODES]
        return time_s, waves[:, order[:PHASES]], waves[:, order[PHASES:]]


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
        state the operating point gave it and can pass both clocks for a few periods.
        """
        self.set_sel(SEL_LOW)
        first = (3 * self.period_s, 6 * self.period_s)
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

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period_s = lockpoint.PERIOD_S
    started = time.monotonic()

    def report(**values):
        for name, value in values.items():
            print(f"{name} = {value:.6g}", flush=True)

    with MatrixSession(folder, vdd, period_s) as session:
        band = session.search_band()
        lock_v = session.lock_control(band)
        if session.band != band or abs(session.vctrl - lock_v) > 1e-6:
            session.set_band(band)
            session.set_vctrl(lock_v)
        for (probed, vctrl), delay in session.probes.items():
            sys.stderr.write(f"probe band {probed} vctrl {vctrl:.4f} V: delay {delay * 1e12:.1f} ps\n")
        report(band=band, lock_vctrl_v=lock_v)

        setting, failed, steps = calibrate(session.decide)
        time_s, phases, sense = session.phases()

    level = vdd / 2
    first_close = session.windows[0][2]
    last_close = session.windows[-1][2]
    untrimmed = spacing.measure(cycle_edges(time_s, phases, level, first_close - 3 * period_s, period_s), period_s)
    trimmed = spacing.measure(cycle_edges(time_s, phases, level, last_close - 3 * period_s, period_s), period_s)
    lock_error_ps = (trimmed.span_s - period_s) * 1e12
    first_edges = cycle_edges(time_s, phases, level, first_close - 3 * period_s, period_s)
    last_edges = cycle_edges(time_s, phases, level, last_close - 3 * period_s, period_s)

    report(dnl_lsb=trimmed.dnl_lsb, inl_lsb=trimmed.inl_lsb,
           dnl_untrimmed_lsb=untrimmed.dnl_lsb, inl_untrimmed_lsb=untrimmed.inl_lsb,
           trim_setting=setting, cal_fail=int(failed), lock_error_ps=lock_error_ps)
    for index, (tried, out) in enumerate(steps, 1):
        report(**{f"decision{index}_setting": tried, f"decision{index}_spc_out": out})
    report(phase2_error_untrimmed_ps=midpoint_error(first_edges) * 1e12, phase2_error_ps=midpoint_error(last_edges) * 1e12)

    duties = [duty_cycle(time_s, phases[:, k], level, last_close - DUTY_CYCLES * period_s - period_s / 2, last_close)
              for k in range(PHASES)]
    report(**{f"duty_ph{k}_pct": 100 * duty for k, duty in enumerate(duties)})
    low, high = duty_extremes(duties)
    report(duty_min_pct=100 * low, duty_max_pct=100 * high)

    # The spc weighs p2 - p0 against p4 - p2, so the sense paths add 2 d2 - d0 - d4 to what it sees.
    span = (last_close - DUTY_CYCLES * period_s, last_close - period_s)
    paths = [mean_delay(time_s, sense[:, index], phases[:, 2 * index], level, span) for index in range(3)]
    report(**{f"sense_delay_p{2 * index}_ps": path * 1e12 for index, path in enumerate(paths)})
    report(spc_path_error_ps=(2 * paths[1] - paths[0] - paths[2]) * 1e12)

    with MuxSession(folder, vdd, period_s) as mux:
        mux.set_band(band)
        mux.set_trim(setting)
        mux.set_vctrl(lock_v)
        shift_s, out_move_s = mux.sel_shift()

    # 16 steps is half a period, so the move is only known modulo T
    expected = (SEL_HIGH - SEL_LOW) * period_s / 32
    if abs(out_move_s - expected) > period_s / 16:
        raise SimulationFailed(f"the mux tree moved {out_move_s * 1e12:.0f} ps for sel 5 to 21, not about {expected * 1e12:.0f} ps")
    report(sel_shift_ps=abs(shift_s) * 1e12, sel_shift_signed_ps=shift_s * 1e12, wall_s=time.monotonic() - started)


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError) as failure:
        sys.stderr.write(f"matrix bench failed: {failure}\n")
        sys.exit(1)
