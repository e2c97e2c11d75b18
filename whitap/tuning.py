"""Line delay on plateaus of every band and the delay table fitted to them."""

import numpy as np

from whitap.bias import at
from whitap.decks import PERIOD_S, Pipe, clock
from whitap.lockpoint import sense_loads
from whitap.sim import ROOT, SimulationFailed, rising_edges

BANDS = [0, 1, 2, 3]
WINDOW_MARGIN_V = 0.35
BELOW_WINDOW_V = 0.1
FILL_S = 2e-9
STEP_MARGIN_S = 20e-12
PLATEAU_LIMIT = 4
LINE_STEP_S = 50e-12
SEGMENTS = 8


def window(vdd):
    return WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V


# plateaus

def plateau_points(vdd):
    """Control points of every band: the bottom of the window and the preset.

    The lock points that the band search leaves lie between them, and so does the steepest
    part of each tuning curve. Bands alternate their order, so each band change happens at one
    control and only every second step slows the line.
    """
    plan = []
    for band in BANDS:
        points = [WINDOW_MARGIN_V, vdd / 2]
        plan += [(band, vctrl) for vctrl in (points if band % 2 == 0 else points[::-1])]
    return plan


def segment_delay(edges, begin_s, end_s):
    """Line delay as the sum of its eight segments, each from the last edge that crossed it
    entirely inside the plateau; NaN if some segment saw no such edge."""
    total = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        found = np.nan
        for arrival in stop[(stop > begin_s) & (stop <= end_s)][::-1]:
            launched = start[start < arrival]
            if launched.size and launched[-1] >= begin_s:
                found = arrival - launched[-1]
                break
        if not np.isfinite(found):
            return np.nan
        total += found
    return total


def midpoint_error(edges0, edges2, edges4, begin_s, end_s):
    """Phase 2 against the middle of phases 0 and 4 for the last such triple in the plateau."""
    for e4 in edges4[(edges4 > begin_s) & (edges4 <= end_s)][::-1]:
        e0 = edges0[edges0 < e4]
        e2 = edges2[edges2 < e4]
        if e0.size and e2.size and e0[-1] >= begin_s and e2[-1] > e0[-1]:
            return e2[-1] - 0.5 * (e0[-1] + e4)
    return np.nan


LINE_WAVES = [f"v(xmatrix.ph{k})" for k in range(0, 33, 4)] + ["v(xmatrix.ph2)"]


def line_deck(vdd, transfer):
    taps = " ".join(f"mtap{k}" for k in range(32))
    first = plateau_points(vdd)[0][1]
    return f"""
.include "{ROOT / 'circuits/matrix.spice'}"
vdd vdd 0 {vdd}
{clock(vdd)}
xrx clk_pin clk vdd 0 rx
xinterp clk iclk0 iclk1 iclk2 iclk3 sense_a sense_m sense_b 0 0 0 0 vcn vcp band0 band1 vdd 0 interp
{sense_loads()}xmatrix iclk0 iclk1 iclk2 iclk3 {taps} p0a p32a p0 p4 p14 p17 p32 pm8 p0m vcn vcp band0 band1 vdd 0 matrix
vcn vcn 0 {at(transfer, "vcn_v", first):.6g}
vcp vcp 0 {at(transfer, "vcp_v", first):.6g}
vband0 band0 0 0
vband1 band1 0 0
"""


def line_delays(folder, vdd, transfer):
    """D of the 8-cell line at 400 MHz on one plateau per band and control point.

    vcn and vcp are held at the bias's DC values for each vctrl by sources, so a plateau settles
    as soon as fresh edges have crossed the line and not within the bias's own lag, which
    bias_pole measures apart. The run halts every eighth of a period and moves on once each segment
    has seen an edge cross it entirely after the step, or marks the point NaN after PLATEAU_LIMIT
    periods. Returns per band the control points, the delays and the phase 2 error against the
    middle of phases 0 and 4, in rising control.
    """
    found = {band: {"vctrl_v": [], "delay_s": [], "midpoint_s": []} for band in BANDS}
    pipe = Pipe(folder, "line", line_deck(vdd, transfer), LINE_WAVES)
    try:
        begin = FILL_S
        queue = plateau_points(vdd)
        while queue:
            band, vctrl = queue.pop(0)
            if pipe.time_s > 0:
                pipe.command(f"alter vcn dc={at(transfer, 'vcn_v', vctrl):.6g}",
                             f"alter vcp dc={at(transfer, 'vcp_v', vctrl):.6g}",
                             f"alter vband0 dc={vdd * (band & 1)}", f"alter vband1 dc={vdd * (band >> 1 & 1)}")
                begin = pipe.time_s + STEP_MARGIN_S
            delay, midpoint = np.nan, np.nan
            while pipe.time_s < begin + PLATEAU_LIMIT * PERIOD_S:
                pipe.run_to(pipe.time_s + PERIOD_S / 8, LINE_STEP_S, 1e-6)
                if pipe.time_s < begin + PERIOD_S:
                    continue
                time_s, waves = pipe.waves(LINE_WAVES)
                edges = [rising_edges(time_s, waves[:, k], vdd / 2) for k in range(len(LINE_WAVES))]
                delay = segment_delay(edges[:SEGMENTS + 1], begin, pipe.time_s)
                if np.isfinite(delay):
                    midpoint = midpoint_error(edges[0], edges[SEGMENTS + 1], edges[1], begin, pipe.time_s)
                    break
            found[band]["vctrl_v"].append(vctrl)
            found[band]["delay_s"].append(delay)
            found[band]["midpoint_s"].append(midpoint)
            # a line stalled at the bottom of the window gets one more point halfway to the preset
            if not np.isfinite(delay) and vctrl < vdd / 2 and len(found[band]["vctrl_v"]) < 3:
                queue.insert(0, (band, 0.5 * (vctrl + vdd / 2)))
    finally:
        pipe.close()
    for values in found.values():
        order = np.argsort(values["vctrl_v"])
        for key in values:
            values[key] = [values[key][k] for k in order]
    return found


# delay table

def delay_table(measured, transfer, vdd, points=11):
    """Per band, D = a + b / I fitted to the plateaus, tabulated over the window.

    I is the converter current from the DC transfer. Part of each cell's delay does not scale
    with the starving current, which a and b take up. Through the DC transfer the fit also
    carries the converter's turn-on and floor current into the table below the window, where
    no plateau is run. A band whose lowest plateaus passed no edge has
    stalled there, and its table starts above the highest of them. A plateau with no delay above
    a passing one is a line refilling after the previous band stalled, and is left out.
    Returns the tables, the largest fit residual (None when no band had more than two points),
    the stall voltages and the plateaus left out.
    """
    low, high = window(vdd)
    grid = np.concatenate([np.linspace(BELOW_WINDOW_V, low, 6)[:-1], np.linspace(low, high, points)])
    tables, residual, stall, refill = [], None, [], []
    for band in BANDS:
        v = np.asarray(measured[band]["vctrl_v"])
        d = np.asarray(measured[band]["delay_s"])
        passing = np.isfinite(d)
        if passing.sum() < 2:
            raise SimulationFailed(f"band {band}: the line passed edges on {passing.sum()} plateaus, two or more needed")
        lowest = v[passing].min()
        stalled = v[~passing & (v < lowest)]
        stall.append(float(stalled.max()) if stalled.size else 0.0)
        refill += [(band, float(x)) for x in v[~passing & (v > lowest)]]
        current = np.interp(v[passing], transfer["vctrl_v"], transfer["current_a"])
        b, a = np.polyfit(1 / current, d[passing], 1)
        if b <= 0:
            raise SimulationFailed(f"band {band}: the delay does not fall as the current rises")
        if passing.sum() > 2:
            fitted = a + b / current
            residual = max(residual or 0.0, float(np.max(np.abs(fitted - d[passing]) / d[passing])))
        keep = grid[grid > stall[-1]]
        table_current = np.interp(keep, transfer["vctrl_v"], transfer["current_a"])
        tables.append((keep.tolist(), (a + b / table_current).tolist()))
    return tables, residual, stall, refill
