import math

import numpy as np
import pytest

from whitap import tuning
from whitap.sim import SimulationFailed

T = 2.5e-9


def line_edges(segment_s, launches, first_s=0.0):
    """Rising edges at phases 0, 4, ..., 32 for a line whose k-th segment takes segment_s[k]."""
    starts = first_s + T * np.arange(launches)
    nodes = [starts]
    for delay in segment_s:
        nodes.append(nodes[-1] + delay)
    return nodes


# line delay from segments

def test_segment_delay_sums_unequal_segments():
    segments = 0.3e-9 + 10e-12 * np.arange(8)
    edges = line_edges(segments, 6)
    assert tuning.segment_delay(edges, 2.6e-9, 8.0e-9) == pytest.approx(segments.sum(), abs=1e-16)


def test_segment_delay_uses_only_edges_after_the_step():
    # the line slows at 5 ns: edges launched earlier keep their old delay
    fast, slow = line_edges([0.25e-9] * 8, 2), line_edges([0.4e-9] * 8, 3, first_s=2 * T)
    edges = [np.concatenate(pair) for pair in zip(fast, slow)]
    assert tuning.segment_delay(edges, 4.9e-9, 12e-9) == pytest.approx(3.2e-9, abs=1e-16)


def test_segment_delay_is_nan_when_a_segment_saw_no_fresh_edge():
    edges = line_edges([0.4e-9] * 8, 3)
    assert math.isnan(tuning.segment_delay(edges, 0.1e-9, 2.2e-9))


def test_midpoint_error_sign():
    for late in (5e-12, -5e-12):
        ph0 = 1e-9 + T * np.arange(4)
        ph4 = ph0 + 312.5e-12
        ph2 = ph0 + 156.25e-12 + late
        assert tuning.midpoint_error(ph0, ph2, ph4, 0.0, 10e-9) == pytest.approx(late, abs=1e-16)


# delay tables

def transfer(points=241):
    vctrl = np.linspace(0, 1.2, points)
    return {"vctrl_v": vctrl, "current_a": 2e-6 + 100e-6 * np.maximum(vctrl - 0.25, 0) + 1e-9 * vctrl}


def measured(delays):
    return {band: {"vctrl_v": [0.35, 0.475, 0.6], "delay_s": list(d), "midpoint_s": [0.0] * 3}
            for band, d in enumerate(delays)}


def law(a, b, vctrl):
    return a + b / np.interp(vctrl, transfer()["vctrl_v"], transfer()["current_a"])


def test_delay_table_follows_a_plus_b_over_i():
    truth = [(1e-9 * (1 + band), 2e-14 * (1 + band)) for band in range(4)]
    data = measured([law(a, b, np.array([0.35, 0.475, 0.6])) for a, b in truth])
    tables, residual, stall, refill = tuning.delay_table(data, transfer(), 1.2)
    assert residual < 1e-9
    assert stall == [0.0] * 4 and refill == []
    for (vctrl, delay), (a, b) in zip(tables, truth):
        assert vctrl[0] == pytest.approx(0.1) and 0.35 in vctrl and vctrl[-1] == pytest.approx(0.85)
        assert delay == pytest.approx(law(a, b, np.array(vctrl)), rel=1e-9)


def test_delay_table_stall_and_refill():
    good = law(1e-9, 2e-14, np.array([0.35, 0.475, 0.6]))
    stalled = [np.nan, good[1], good[2]]
    refilled = [good[0], good[1], np.nan]
    tables, _, stall, refill = tuning.delay_table(measured([good, stalled, good, refilled]), transfer(), 1.2)
    assert stall == [0.0, 0.35, 0.0, 0.0]
    assert refill == [(3, 0.6)]
    assert tables[1][0][0] > 0.35


def test_delay_table_needs_two_points():
    good = law(1e-9, 2e-14, np.array([0.35, 0.475, 0.6]))
    with pytest.raises(SimulationFailed, match="band 2"):
        tuning.delay_table(measured([good, good, [np.nan, np.nan, good[2]], good]), transfer(), 1.2)


def test_delay_table_rejects_a_line_that_slows_with_current():
    good = law(1e-9, 2e-14, np.array([0.35, 0.475, 0.6]))
    with pytest.raises(SimulationFailed, match="band 1"):
        tuning.delay_table(measured([good, good[::-1], good, good]), transfer(), 1.2)
