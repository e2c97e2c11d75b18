"""Interpolator bench: row clock steps and sense spacing at each trim setting, with the reference cells held at T/8."""

import os
import sys
from pathlib import Path

import numpy as np

from whitap import lockpoint
from whitap.mismatch import SETTINGS, trim_codes
from whitap.sim import ROOT, SimulationFailed, rising_edges

PERIOD_S = lockpoint.PERIOD_S
ROWS = 4
REFERENCE_S = PERIOD_S / 8
LSB_S = PERIOD_S / 32
TOLERANCE_S = 0.2e-12
SEARCH_TRIES = 10
SETTLE_CYCLES = 2
MEASURE_CYCLES = 3
ROW_NODES = [f"v(iclk{k})" for k in range(ROWS)]
REFERENCE_NODES = ["v(xinterp.c0)", "v(xinterp.c1)"]
SENSE_NODES = [f"v({pin})" for pin in lockpoint.SENSE_PINS]


def circuit(netlist_text):
    """rx drives the interpolator as in the line, and each row clock drives its row's first cell."""
    parts = [f'.include "{ROOT / "circuits/rx.spice"}"', f'.include "{ROOT / "circuits/bias.spice"}"']
    if not any(line.lower().split()[:2] == [".subckt", "dcell"] for line in netlist_text.splitlines()
               if line.strip()):
        parts.append(f'.include "{ROOT / "circuits/dcell.spice"}"')
    rows = "\n".join(f"xrow{k} iclk{k} first{k} vcn vcp band0 band1 vdd 0 dcell" for k in range(ROWS))
    return "\n".join(parts) + f"""
xrx clk_pin clk vdd 0 rx
xinterp clk iclk0 iclk1 iclk2 iclk3 sense_a sense_m sense_b trim_e0 trim_e1 trim_l0 trim_l1 vcn vcp band0 band1 vdd 0 interp
{lockpoint.sense_loads()}{rows}
xbias vctrl vcn vcp ibias 0 vdd 0 bias
vsink ibias 0 0.5
"""


class InterpSession(lockpoint.Session):
    def __init__(self, folder, vdd):
        self.vdd = vdd
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
        body = (lockpoint.clock_source(vdd, PERIOD_S) + circuit(netlist)
                + lockpoint.code_drivers(lockpoint.CODE_PINS) + f"vctrl vctrl 0 {vdd / 2:.6g}\n")
        super().__init__(folder, "interp", body, REFERENCE_NODES + ROW_NODES + SENSE_NODES)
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
        """Mean rising edge of every saved node over the last cycles, each against the clock's own edge."""
        time_s, waves = self.waves()
        found = []
        for column in range(waves.shape[1]):
            rises = rising_edges(time_s, waves[:, column], self.vdd / 2)
            rises = rises[rises > self.time_s - cycles * PERIOD_S]
            if rises.size < cycles - 1:
                raise SimulationFailed(f"{self.saved[column]} rose {rises.size} times in the last {cycles} periods")
            found.append(float(np.mean(rises - np.round((rises - rises[0]) / PERIOD_S) * PERIOD_S)))
        edges = np.array(found)
        return edges[0] + np.mod(edges - edges[0] + PERIOD_S / 4, PERIOD_S) - PERIOD_S / 4

    def reference_delay(self):
        """c1 less c0 once the bias and line have settled at the present control."""
        self.run_to(self.time_s + (SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD_S)
        edges = self.edges(MEASURE_CYCLES)
        return float(edges[1] - edges[0])

    def hold_reference(self):
        """vctrl that makes the reference pair T/8 apart, by the secant on 1/D."""
        points = {}
        for _ in range(SEARCH_TRIES):
            if len(points) < 2:
                target = self.vctrl if not points else self.vctrl + (0.05 if next(iter(points.values())) > REFERENCE_S else -0.05)
            else:
                target = lockpoint.lock_estimate(list(points), list(points.values()), REFERENCE_S)
            target = float(np.clip(target, lockpoint.WINDOW_V, self.vdd - lockpoint.WINDOW_V))
            if target in points:
                break
            self.set_vctrl(target)
            points[target] = self.reference_delay()
            if abs(points[target] - REFERENCE_S) < TOLERANCE_S:
                return target, points[target]
        raise SimulationFailed("reference pair not held at T/8: " + ", ".join(
            f"{v:.4f} V {d * 1e12:.2f} ps" for v, d in sorted(points.items())))


def steps(edges):
    """iclk1 - iclk0, iclk2 - iclk1, iclk3 - iclk2 and the step from iclk3 to iclk0 one reference cell on."""
    rows = edges[2:2 + ROWS]
    return np.append(np.diff(rows), rows[0] + (edges[1] - edges[0]) - rows[-1])


def sense_spacing(edges):
    """(sense_m - sense_a) - (sense_b - sense_m), the comparator's measure of the midpoint."""
    early, middle, late = edges[2 + ROWS:]
    return 2 * middle - early - late


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    def report(**values):
        for name, value in values.items():
            print(f"{name} = {value:.6g}", flush=True)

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
        spacing = {}
        for setting in SETTINGS:
            session.set_trim(setting)
            session.run_to(session.time_s + (SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD_S)
            edges = session.edges(MEASURE_CYCLES)
            errors = steps(edges) - LSB_S
            worst[setting] = float(np.max(np.abs(errors)))
            tag = f"m{-setting}" if setting < 0 else f"p{setting}"
            report(**{f"step{k}_{tag}_ps": step * 1e12 for k, step in enumerate(steps(edges))})
            report(**{f"worst_{tag}_ps": worst[setting] * 1e12, f"iclk2_{tag}_ps": (edges[4] - edges[2]) * 1e12})
            spacing[setting] = sense_spacing(edges)
            report(**{f"sense_{tag}_ps": spacing[setting] * 1e12})

    # trim step at the sense outputs
    settings = sorted(spacing)
    values = np.array([spacing[setting] for setting in settings])
    changes = np.diff(values)
    for setting, change in zip(settings[1:], changes):
        tag = f"m{-setting}" if setting < 0 else f"p{setting}"
        report(**{f"sense_step_{tag}_ps": change * 1e12})
    report(sense_step_ps=np.polyfit(settings, values, 1)[0] * 1e12,
           sense_step_min_ps=np.min(np.abs(changes)) * 1e12, sense_step_max_ps=np.max(np.abs(changes)) * 1e12)

    best = min(worst, key=worst.get)
    report(best_setting=best, residual_untrimmed_ps=worst[0] * 1e12, residual_ps=worst[best] * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError) as failure:
        sys.stderr.write(f"interp bench failed: {failure}\n")
        sys.exit(1)
