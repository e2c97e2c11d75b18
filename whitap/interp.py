"""Interpolator bench: row clock steps with the reference cells held at T/8, and the sense spacing on the line at its lock point."""

import os
import sys
from pathlib import Path

import numpy as np

from whitap import lockpoint
from whitap.mismatch import SETTINGS, TrimmedLine, setting_name, trim_codes
from whitap.sim import ROOT, SimulationFailed, core_seconds, report, rising_edges

PERIOD_S = lockpoint.PERIOD_S
ROWS = 4
REFERENCE_S = PERIOD_S / 8
LSB_S = PERIOD_S / 32
TOLERANCE_S = 0.2e-12
SEARCH_TRIES = 10
SETTLE_CYCLES = 2
MEASURE_CYCLES = 3
# A vctrl step moves the bias with a pole near 27 to 41 MHz, so the reference pair is read six
# periods after it, about three of the pole's time constants.
VCTRL_SETTLE_CYCLES = 6
# The line holds no state from one cycle to the next once vctrl is held, so a trim step settles
# within a cycle there.
LOCK_SETTLE_CYCLES = 1
LOCK_MEASURE_CYCLES = 2
# Lock seeds: d(ln D)/d(vctrl) from the preset to the lock in this deck at its 50 ps step (commit
# 570b078). The band probe runs at the measuring step, so the lock takes its first probe from it at
# the second slope. A design that moves the lock costs probes, not accuracy.
LOCK_LOG_SLOPE_PER_V = {"tt": (-1.376, -1.376), "ss": (-1.340, -1.340), "ff": (-1.621, -1.621)}
ROW_NODES = [f"v(iclk{k})" for k in range(ROWS)]
REFERENCE_NODES = ["v(xinterp.c0)", "v(xinterp.c1)"]
SENSE_NODES = [f"v({pin})" for pin in lockpoint.SENSE_PINS]
LINE_NODES = REFERENCE_NODES + ROW_NODES + SENSE_NODES + ["v(xinterp.iclkb)"]


def defined(netlist_text, name):
    return any(line.lower().split()[:2] == [".subckt", name] for line in netlist_text.splitlines() if line.strip())


def blocks(netlist_text):
    """The schematic blocks around interp that the corner's netlist does not hold already."""
    return "\n".join(f'.include "{ROOT / "circuits" / (name + ".spice")}"'
                     for name in ("rx", "bias", "dcell") if not defined(netlist_text, name)) + "\n"


def circuit(netlist_text):
    """rx drives the interpolator as in the line, and each row clock drives its row's first cell."""
    rows = "\n".join(f"xrow{k} iclk{k} first{k} vcn vcp band0 band1 vdd 0 dcell" for k in range(ROWS))
    return blocks(netlist_text) + f"""xrx clk_pin clk vdd 0 rx
xinterp clk iclk0 iclk1 iclk2 iclk3 sense_a sense_m sense_b trim_e0 trim_e1 trim_l0 trim_l1 vcn vcp band0 band1 vdd 0 interp
{lockpoint.sense_loads()}{rows}
xbias vctrl vcn vcp ibias 0 vdd 0 bias
vsink ibias 0 0.5
"""


def mean_edges(time_s, waves, names, end_s, cycles, level):
    """Mean rising edge of every column over the cycles before end_s, each within [-T/4, 3T/4) of the first."""
    found = []
    for column in range(waves.shape[1]):
        rises = rising_edges(time_s, waves[:, column], level)
        rises = rises[rises > end_s - cycles * PERIOD_S]
        if rises.size < cycles - 1:
            raise SimulationFailed(f"{names[column]} rose {rises.size} times in the last {cycles} periods")
        found.append(float(np.mean(rises - np.round((rises - rises[0]) / PERIOD_S) * PERIOD_S)))
    edges = np.array(found)
    return edges[0] + np.mod(edges - edges[0] + PERIOD_S / 4, PERIOD_S) - PERIOD_S / 4


class InterpSession(lockpoint.Session):
    def __init__(self, folder, vdd):
        self.vdd = vdd
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
        body = (lockpoint.clock_source(vdd, PERIOD_S) + circuit(netlist)
                + lockpoint.code_drivers(lockpoint.CODE_PINS) + f"vctrl vctrl 0 {vdd / 2:.6g}\n")
        super().__init__(folder, "interp", body, REFERENCE_NODES + ROW_NODES)
        self.vctrl = vdd / 2

    def set_band(self, band):
        self.set(vset_band0=self.vdd * (band & 1), vset_band1=self.vdd * (band >> 1 & 1))

    def set_trim(self, setting):
        self.set(**{f"vset_{pin}": self.vdd * bit for pin, bit in zip(lockpoint.CODE_PINS[2:], trim_codes(setting))})

    def set_vctrl(self, vctrl):
        self.set(vctrl=vctrl)
        self.vctrl = vctrl
        self.restart()

    def edges(self, cycles):
        """Mean rising edge of every saved node over the last cycles, each against the reference's own edge."""
        time_s, waves = self.waves()
        return mean_edges(time_s, waves, self.saved, self.time_s, cycles, self.vdd / 2)

    def reference_delay(self):
        """c1 less c0 once the bias and line have settled at the present control."""
        self.run_to(self.time_s + (VCTRL_SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD_S)
        edges = self.edges(MEASURE_CYCLES)
        return float(edges[1] - edges[0])

    def hold_reference(self):
        """vctrl that makes the reference pair T/8 apart, by the secant on 1/D."""
        points = {}
        for _ in range(SEARCH_TRIES):
            if len(points) < 2:
                target = self.vctrl if not points else self.vctrl + (0.05 if next(iter(points.values())) > REFERENCE_S else -0.05)
            else:
                pair = secant_pair(points, REFERENCE_S)
                target = lockpoint.lock_estimate(list(pair), list(pair.values()), REFERENCE_S)
            target = float(np.clip(target, lockpoint.WINDOW_V, self.vdd - lockpoint.WINDOW_V))
            if target in points:
                break
            self.set_vctrl(target)
            points[target] = self.reference_delay()
            if abs(points[target] - REFERENCE_S) < TOLERANCE_S:
                return target, points[target]
        raise SimulationFailed("reference pair not held at T/8: " + ", ".join(
            f"{v:.4f} V {d * 1e12:.2f} ps" for v, d in sorted(points.items())))


def secant_pair(points, target_s):
    """The probe nearest target_s and the nearest one on its other side, or the next nearest.

    Two probes under a mV apart can differ by less than the reading's own settling error, so
    the secant is taken on the pair that brackets the target rather than on every probe.
    """
    if len(points) < 2:
        raise ValueError("the secant needs two probes")
    ranked = sorted(points, key=lambda v: abs(points[v] - target_s))
    first = ranked[0]
    other = [v for v in ranked[1:] if (points[v] - target_s) * (points[first] - target_s) < 0]
    second = other[0] if other else ranked[1]
    return {first: points[first], second: points[second]}


def steps(edges):
    """iclk1 - iclk0, iclk2 - iclk1, iclk3 - iclk2 and the step from iclk3 to iclk0 one reference cell on."""
    rows = edges[2:2 + ROWS]
    return np.append(np.diff(rows), rows[0] + (edges[1] - edges[0]) - rows[-1])


def sense_spacing(edges):
    """(sense_m - sense_a) - (sense_b - sense_m), the comparator's measure of the midpoint."""
    early, middle, late = edges[2 + ROWS:5 + ROWS]
    return 2 * middle - early - late


def row_spacing(edges, late=None):
    """The same measure on the row clocks: iclk0, iclk2, and iclk0 one reference cell on (or late)."""
    rows = edges[2:2 + ROWS]
    end = rows[0] + edges[1] - edges[0] if late is None else late
    return 2 * rows[2] - rows[0] - end


def sense_step(spacing):
    """Slope of 2 m - a - b over the settings, and the smallest and largest change between neighbours."""
    settings = sorted(spacing)
    values = np.array([spacing[setting] for setting in settings])
    changes = np.diff(values)
    return float(np.polyfit(settings, values, 1)[0]), float(np.min(np.abs(changes))), float(np.max(np.abs(changes)))


def held_rows(folder, vdd):
    """Band by the reference pair, the pair held at T/8, and the row clocks' worst step error at every setting."""
    with InterpSession(folder, vdd) as session:
        delays = []
        for band in lockpoint.BANDS:
            session.set_band(band)
            session.restart()
            delays.append(8 * session.reference_delay())
            if not delays[-1] <= lockpoint.SLOW_LIMIT * PERIOD_S:
                break
        band = lockpoint.pick_band(delays, PERIOD_S)
        session.set_band(band)
        vctrl, reference = session.hold_reference()
        report(band=band, vctrl_v=vctrl, reference_ps=reference * 1e12)

        worst = {}
        for setting in SETTINGS:
            session.set_trim(setting)
            session.run_to(session.time_s + (SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD_S)
            edges = session.edges(MEASURE_CYCLES)
            worst[setting] = float(np.max(np.abs(steps(edges) - LSB_S)))
            tag = setting_name(setting)
            report(**{f"step{k}_{tag}_ps": step * 1e12 for k, step in enumerate(steps(edges))})
            report(**{f"worst_{tag}_ps": worst[setting] * 1e12, f"iclk2_{tag}_ps": (edges[4] - edges[2]) * 1e12})
        simulated_s = session.simulated_s

    best = min(worst, key=worst.get)
    report(best_setting=best, residual_untrimmed_ps=worst[0] * 1e12, residual_ps=worst[best] * 1e12,
           held_sim_ns=simulated_s * 1e9)


def walk_to_best(read, start=0):
    """The setting of least read(setting), walked from start one setting at a time.

    Every setting read is kept, and the walk ends once the best has both neighbours read (or
    lies at an end of the range), so a single dip costs three or four reads against seven.
    """
    values = {}
    best = start
    while True:
        for setting in (best - 1, best, best + 1):
            if setting in SETTINGS and setting not in values:
                values[setting] = read(setting)
        lowest = min(values, key=values.get)
        if lowest == best:
            return best, values
        best = lowest


def sense_at_lock(folder, vdd, netlist_text, process):
    """The line (interp, matrix, bias) at the band and vctrl of its own lock, with the sense outputs read about the rows' best setting."""
    with TrimmedLine(folder, "line", vdd, extra=blocks(netlist_text), saved=LINE_NODES) as line:
        band = line.find_band(line.step_s, 0.0)
        vctrl, _, probes = line.lock(band, LOCK_LOG_SLOPE_PER_V.get(process, LOCK_LOG_SLOPE_PER_V["tt"]))
        searched = line.simulated_s

        # The lock takes its delay from an extrapolation while the line still drifts, and a first
        # read there put 2 m - a - b 6 ps off the settled value at tt, so the line settles first.
        delay = line.steady_delay()
        report(lock_band=band, lock_vctrl_v=vctrl, lock_delay_error_ps=(delay - PERIOD_S) * 1e12,
               lock_probes=probes, lock_search_sim_ns=searched * 1e9,
               lock_settle_sim_ns=(line.simulated_s - searched) * 1e9)

        # At the lock the reference pair is not T/8, so the rows are judged against a quarter of its span.
        spacing, rows, rows_late, spans = {}, {}, {}, {}

        def read(setting):
            line.set_trim(setting)
            line.run_to(line.time_s + (LOCK_SETTLE_CYCLES + LOCK_MEASURE_CYCLES) * PERIOD_S)
            time_s, waves = line.waves(LINE_NODES)
            edges = mean_edges(time_s, waves, LINE_NODES, line.time_s, LOCK_MEASURE_CYCLES, vdd / 2)
            worst = float(np.max(np.abs(steps(edges) - (edges[1] - edges[0]) / ROWS)))
            spacing[setting] = sense_spacing(edges)
            rows[setting] = row_spacing(edges)
            rows_late[setting] = row_spacing(edges, edges[-1])
            spans[setting] = (edges[-1] - edges[2], edges[1] - edges[0])
            tag = setting_name(setting)
            report(**{f"lock_worst_{tag}_ps": worst * 1e12, f"rows_{tag}_ps": rows[setting] * 1e12,
                      f"sense_{tag}_ps": spacing[setting] * 1e12})
            return worst

        best, worst = walk_to_best(read)
        simulated_s = line.simulated_s

    # trim step from the best setting and its neighbours
    near = {setting: spacing[setting] for setting in (best - 1, best, best + 1) if setting in spacing}
    step, smallest, largest = sense_step(near)
    paths = np.array([spacing[setting] - rows_late[setting] for setting in near])
    report(sense_step_ps=step * 1e12, sense_step_min_ps=smallest * 1e12, sense_step_max_ps=largest * 1e12,
           lock_best_setting=best, lock_residual_ps=worst[best] * 1e12, settings_read=len(worst),
           late_span_ps=spans[best][0] * 1e12, reference_span_ps=spans[best][1] * 1e12,
           rows_offset_ps=rows[best] * 1e12, sense_path_ps=float(np.mean(paths)) * 1e12,
           sense_path_spread_ps=float(np.ptp(paths)) * 1e12,
           sense_offset_ps=spacing[best] * 1e12, sense_offset_steps=spacing[best] / step,
           line_sim_ns=simulated_s * 1e9)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    started = core_seconds()
    held_rows(folder, vdd)
    held = core_seconds()
    sense_at_lock(folder, vdd, netlist_text, os.environ.get("SIGNOFF_PROCESS", "tt"))
    report(held_core_minutes=(held - started) / 60, line_core_minutes=(core_seconds() - held) / 60)


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError) as failure:
        sys.stderr.write(f"interp bench failed: {failure}\n")
        sys.exit(1)
