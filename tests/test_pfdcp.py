import math

import numpy as np
import pytest

from whitap import pfdcp
from whitap.sim import SimulationFailed

T = pfdcp.PERIOD_S


def pulses(time_s, starts_s, widths_s, level):
    wave = np.zeros_like(time_s)
    for start, width in zip(starts_s, widths_s):
        wave[(time_s >= start) & (time_s < start + width)] = level
    return wave


# charge per cycle

def test_cycle_charges_of_unequal_pulses():
    time_s = np.arange(0, 6 * T, 1e-12)
    centres = T * np.arange(1, 5)
    widths = np.array([100e-12, 200e-12, 50e-12, 300e-12])
    current = pulses(time_s, centres, widths, 40e-6)
    charges = pfdcp.cycle_charges(time_s, current, centres)
    assert charges == pytest.approx(40e-6 * widths, rel=0.02)


def test_cycle_charges_sign_follows_current():
    time_s = np.arange(0, 3 * T, 1e-12)
    current = -pulses(time_s, [T], [100e-12], 40e-6)
    assert pfdcp.cycle_charges(time_s, current, [T])[0] == pytest.approx(-4e-15, rel=0.02)


def test_cycle_charges_fail_outside_the_trace():
    time_s = np.arange(0, 2 * T, 1e-12)
    with pytest.raises(SimulationFailed):
        pfdcp.cycle_charges(time_s, np.zeros_like(time_s), [1.9 * T])


def test_cycle_charges_fail_on_garbled_current():
    time_s = np.arange(0, 3 * T, 1e-12)
    current = np.zeros_like(time_s)
    current[100] = np.nan
    with pytest.raises(SimulationFailed):
        pfdcp.cycle_charges(time_s, current, [T])


# zero crossing

def test_zero_crossing_of_a_line():
    offsets = np.array(pfdcp.OFFSETS_S)
    charges = 40e-6 * (offsets - 3e-12)
    crossing, slope, departure = pfdcp.zero_crossing(offsets, charges)
    assert crossing == pytest.approx(3e-12, abs=1e-15)
    assert slope == pytest.approx(40e-6)
    assert departure == pytest.approx(0, abs=1e-9)


def test_zero_crossing_in_either_order():
    offsets = np.array([10e-12, -10e-12, 0.0, 5e-12, -5e-12])
    charges = 40e-6 * (offsets + 2e-12)
    assert pfdcp.zero_crossing(offsets, charges)[0] == pytest.approx(-2e-12, abs=1e-15)
    assert pfdcp.zero_crossing(offsets[::-1], charges[::-1])[0] == pytest.approx(-2e-12, abs=1e-15)


def test_zero_crossing_fails_on_a_dead_zone():
    offsets = np.array(pfdcp.OFFSETS_S)
    charges = 40e-6 * np.sign(offsets) * np.maximum(np.abs(offsets) - 3e-12, 0)
    with pytest.raises(SimulationFailed):
        pfdcp.zero_crossing(offsets, charges)


def test_zero_crossing_fails_on_a_swapped_sign():
    offsets = np.array(pfdcp.OFFSETS_S)
    with pytest.raises(SimulationFailed):
        pfdcp.zero_crossing(offsets, -40e-6 * offsets)


def test_zero_crossing_fails_outside_the_offsets():
    offsets = np.array(pfdcp.OFFSETS_S)
    with pytest.raises(SimulationFailed):
        pfdcp.zero_crossing(offsets, 40e-6 * (offsets + 20e-12))


def test_zero_crossing_fails_on_a_missing_charge():
    offsets = np.array(pfdcp.OFFSETS_S)
    charges = 40e-6 * offsets
    charges[2] = np.nan
    with pytest.raises(SimulationFailed):
        pfdcp.zero_crossing(offsets, charges)
    with pytest.raises(SimulationFailed):
        pfdcp.zero_crossing(offsets[:2], charges[:2])


def test_zero_crossing_reports_a_bend():
    offsets = np.array(pfdcp.OFFSETS_S)
    charges = 40e-6 * offsets + 1e6 * offsets ** 2
    assert pfdcp.zero_crossing(offsets, charges)[2] > 0.01


# pulse edges

def test_window_edges_and_missing_pulse():
    time_s = np.arange(0, 3 * T, 1e-12)
    wave = pulses(time_s, [T + 200e-12], [370e-12], 1.2)
    rise, fall = pfdcp.window_edges(time_s, wave, 1.2, T)
    assert fall - rise == pytest.approx(370e-12, abs=2e-12)
    with pytest.raises(SimulationFailed):
        pfdcp.window_edges(time_s, np.zeros_like(time_s), 1.2, T)


def test_longest_pulse_counts_an_open_pulse_to_the_end():
    time_s = np.arange(0, 4 * T, 1e-12)
    wave = pulses(time_s, [0.5 * T, 2 * T], [300e-12, 10 * T], 1.2)
    assert pfdcp.longest_pulse(time_s, wave, 1.2, 0, 3 * T) == pytest.approx(T, abs=2e-12)
    assert pfdcp.longest_pulse(time_s, wave, 1.2, 0, 1.5 * T) == pytest.approx(300e-12, abs=2e-12)


# stopped reference

def test_stop_plan_leaves_one_unmatched_phase_32_edge_per_stop():
    edges, marks, end = pfdcp.stop_plan(2e-12, (5e-9, 100e-9))
    unmatched = [edge for edge in edges["ph32a"] if np.min(np.abs(edges["ph0a"] - edge)) > 100e-12]
    assert len(unmatched) == 2
    assert len(marks) == 2
    for (before, after), edge, stop in zip(marks, unmatched, (5e-9, 100e-9)):
        assert before < edge < after
        assert after - edge == pytest.approx(stop + 0.45 * T, abs=5e-12)
    assert end > marks[-1][1]


def test_stop_plan_stops_the_early_tap_with_the_reference():
    edges, marks, end = pfdcp.stop_plan(0.0, (30e-9,))
    assert len(edges["ph_early"]) == len(edges["ph0"])
    assert edges["ph0"] - edges["ph_early"] == pytest.approx(np.full(len(edges["ph0"]), 0.25 * T))
    lone = edges["ph32a"][pfdcp.LOCK_CYCLES]
    # no early edge between the last full compare and the lone phase 32 edge
    assert not np.any((edges["ph_early"] > lone - T + 1e-12) & (edges["ph_early"] < lone))


def test_compare_edges_put_the_early_tap_a_quarter_period_ahead():
    edges = pfdcp.compare_edges([0.0, 5e-12])
    assert edges["ph0"] - edges["ph_early"] == pytest.approx([0.25 * T, 0.25 * T])


def test_stop_changes_of_known_steps():
    time_s = np.linspace(0, 100e-9, 1001)
    vctrl = 0.5 - 0.02 * (time_s > 20e-9) + 0.005 * (time_s > 60e-9)
    changes = pfdcp.stop_changes(time_s, vctrl, [(10e-9, 30e-9), (50e-9, 70e-9)])
    assert changes == pytest.approx([-0.02, 0.005], abs=1e-9)
    with pytest.raises(SimulationFailed):
        pfdcp.stop_changes(time_s, vctrl, [(90e-9, 120e-9)])


def test_delay_changes_use_the_gain_given():
    text = "stop_5ns_mv = 0.1\nstop_1us_mv = -0.5\nstop_5ns_estimate_ps = -0.4\nstop_droop_mv_per_us = -0.2\n"
    changes = pfdcp.delay_changes(text, -3.0)
    assert changes == pytest.approx({"stop_5ns_ps": -0.3, "stop_1us_ps": 1.5, "stop_droop_ps_per_us": 0.6})


def test_delay_changes_fail_without_stop_figures():
    with pytest.raises(SimulationFailed):
        pfdcp.delay_changes("pump_balance_ps = 1.0\n", -4.0)
    with pytest.raises(SimulationFailed):
        pfdcp.delay_changes("stop_5ns_mv = 0.1\n", -4.0)


# flag range

def test_line_edges_follow_the_delay_of_each_share():
    period = 2e-9
    edges, centres, end = pfdcp.line_edges((0.84, 1.2), period, warmup=2, cycles=3)
    assert len(centres) == 2 and end > edges["ph32"][-1]
    for centre, share in zip(centres, (0.84, 1.2)):
        k = int(np.argmin(np.abs(edges["ph0"] - centre)))
        assert edges["ph32"][k - 1] - centre == pytest.approx((share - 1) * period)
        assert centre - edges["ph_early"][k] == pytest.approx(0.25 * share * period)
        assert edges["ph17"][k - 1] - edges["ph0"][k - 1] == pytest.approx(17 / 32 * share * period)


def test_wrong_signs_count_charge_against_the_error():
    shares = (0.84, 0.92, 1.08, 1.2)
    assert pfdcp.wrong_signs(shares, (-300e-12, -150e-12, 1e-12, 300e-12)) == 0
    assert pfdcp.wrong_signs(shares, (30e-12, -1e-12, -0.5e-12, -40e-12)) == 2


# settling

def test_settle_time_of_an_exponential():
    time_s = np.linspace(0, 200e-9, 20001)
    tau = 5e-9
    step = 10e-9
    wave = 0.4 + 0.02 * (1 - np.exp(-np.maximum(time_s - step, 0) / tau))
    assert pfdcp.settle_time(time_s, wave, step) == pytest.approx(tau * math.log(100), rel=0.01)
    falling = 0.4 - (wave - 0.4) * 3
    assert pfdcp.settle_time(time_s, falling, step) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_fails_when_still_moving_or_flat():
    time_s = np.linspace(0, 100e-9, 1001)
    with pytest.raises(SimulationFailed):
        pfdcp.settle_time(time_s, np.sin(time_s * 1e9), 10e-9)
    with pytest.raises(SimulationFailed):
        pfdcp.settle_time(time_s, np.full_like(time_s, 0.5), 10e-9)


# pump log

def test_read_currents_of_a_known_log():
    text = "up 0.35 4.1e-05 -0.01\ndn 0.35 4.0e-05 -0.02\nup 0.5 4.0e-05 0.0\ndn 0.5 4.2e-05 0.002\n"
    table = pfdcp.read_currents(text, [0.35, 0.5])
    assert table[0.35]["mismatch_pct"] == pytest.approx(200 * 0.1e-5 / 8.1e-5)
    assert table[0.5]["mismatch_pct"] == pytest.approx(200 * 0.2e-5 / 8.2e-5)
    assert table[0.35]["hold_offset_v"] == pytest.approx(-0.015)


def test_read_currents_fails_on_missing_garbled_or_reversed_rows():
    with pytest.raises(SimulationFailed):
        pfdcp.read_currents("up 0.35 4.1e-05 0.0\n", [0.35])
    with pytest.raises(SimulationFailed):
        pfdcp.read_currents("up 0.35 4.1e-05 0.0\ndn 0.35 nonsense 0.0\n", [0.35])
    with pytest.raises(SimulationFailed):
        pfdcp.read_currents("up 0.35 4.1e-05 0.0\ndn 0.35 -4.0e-05 0.0\n", [0.35])


def test_a_garbled_deck_log_fails_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(pfdcp, "run_deck", lambda folder, name, body: "Error: no such model\n")
    with pytest.raises(SimulationFailed):
        pfdcp.run(tmp_path, 1.2)
