import numpy as np
import pytest

from whitap import supply
from whitap.sim import SimulationFailed

T = supply.PERIOD_S
VDD = 1.2


def clock(time_s, edges_s, edge_s=40e-12):
    """A clock rising through vdd/2 at each of edges_s and falling half a period later."""
    wave = np.zeros_like(time_s)
    for edge in edges_s:
        wave += VDD * (np.clip((time_s - edge + edge_s / 2) / edge_s, 0, 1)
                       - np.clip((time_s - edge - T / 2 + edge_s / 2) / edge_s, 0, 1))
    return wave


def rippled_edges(count, offset_s, amplitude_s, first_s=0.0):
    k = np.arange(count)
    return first_s + k * T + offset_s + amplitude_s * np.sin(2 * np.pi * k / supply.RIPPLE_CYCLES)


# interval errors

def test_errors_against_the_ideal_grid():
    edges = rippled_edges(24, 700e-12, 5e-12, first_s=10 * T)
    errors = supply.interval_errors(edges, 10 * T)
    assert errors == pytest.approx(700e-12 + 5e-12 * np.sin(2 * np.pi * np.arange(24) / 8), abs=1e-16)


def test_peak_to_peak_of_a_sine_is_twice_its_amplitude():
    edges = rippled_edges(24, 300e-12, 6e-12)
    errors = supply.interval_errors(edges, 0.0)
    # samples at k/8 of the ripple reach the crest exactly
    assert supply.peak_to_peak(errors) == pytest.approx(12e-12, abs=1e-16)


def test_a_constant_offset_is_no_jitter():
    edges = rippled_edges(16, 1.1e-9, 0.0)
    assert supply.peak_to_peak(supply.interval_errors(edges, 0.0)) == pytest.approx(0.0, abs=1e-16)


def test_a_late_edge_raises_the_error_of_that_edge_only():
    edges = rippled_edges(16, 0.0, 0.0)
    edges[5] += 3e-12
    errors = supply.interval_errors(edges, 0.0)
    assert errors[5] == pytest.approx(3e-12, abs=1e-16)
    assert np.delete(errors, 5) == pytest.approx(0.0, abs=1e-16)


def test_a_lost_edge_fails():
    edges = np.delete(rippled_edges(16, 0.0, 1e-12), 7)
    with pytest.raises(SimulationFailed):
        supply.interval_errors(edges, 0.0)


def test_an_extra_edge_fails():
    edges = np.sort(np.append(rippled_edges(16, 0.0, 1e-12), 7.4 * T))
    with pytest.raises(SimulationFailed):
        supply.interval_errors(edges, 0.0)


def test_no_or_nan_edges_fail():
    with pytest.raises(SimulationFailed):
        supply.interval_errors([], 0.0)
    with pytest.raises(SimulationFailed):
        supply.interval_errors([0.0, np.nan, 2 * T], 0.0)
    with pytest.raises(SimulationFailed):
        supply.peak_to_peak([np.nan, 1e-12])


# waves

def test_window_errors_from_a_waveform():
    time_s = np.arange(0, 60e-9, 2e-12)
    edges = rippled_edges(24, 400e-12, 4e-12)
    errors = supply.window_errors(time_s, clock(time_s, edges), VDD / 2, 20e-9, 40e-9)
    assert errors == pytest.approx(edges[8:16] - 20e-9 - T * np.arange(8), abs=1e-14)
    assert supply.peak_to_peak(errors) == pytest.approx(8e-12, abs=2e-14)


def test_window_errors_of_falling_edges():
    time_s = np.arange(0, 30e-9, 2e-12)
    edges = rippled_edges(12, 400e-12, 0.0)
    inverted = VDD - clock(time_s, edges)
    errors = supply.window_errors(time_s, inverted, VDD / 2, 5e-9, 25e-9, falling=True)
    assert errors == pytest.approx(np.full(8, 400e-12), abs=1e-14)


def test_a_window_short_of_edges_fails():
    time_s = np.arange(0, 30e-9, 2e-12)
    stopped = clock(time_s, rippled_edges(6, 400e-12, 0.0))
    with pytest.raises(SimulationFailed):
        supply.window_errors(time_s, stopped, VDD / 2, 5e-9, 25e-9)


def test_a_flat_wave_fails():
    time_s = np.arange(0, 30e-9, 2e-12)
    with pytest.raises(SimulationFailed):
        supply.window_errors(time_s, np.full_like(time_s, VDD), VDD / 2, 5e-9, 25e-9)


# repeat and worst

def test_repeat_error_of_a_periodic_pattern_is_zero():
    errors = 3e-12 * np.sin(2 * np.pi * np.arange(24) / 8)
    assert supply.repeat_error(errors) == pytest.approx(0.0, abs=1e-18)


def test_repeat_error_sees_a_drift():
    errors = 3e-12 * np.sin(2 * np.pi * np.arange(24) / 8) + 0.1e-12 * np.arange(24)
    assert supply.repeat_error(errors) == pytest.approx(0.8e-12, rel=1e-9)


def test_repeat_error_needs_two_ripple_periods():
    with pytest.raises(SimulationFailed):
        supply.repeat_error(np.zeros(supply.RIPPLE_CYCLES + 3))


def test_worst_in_both_orders():
    assert supply.worst({3: 2e-12, 30: 9e-12}) == (30, 9e-12)
    assert supply.worst({30: 9e-12, 3: 2e-12}) == (30, 9e-12)


def test_worst_of_nothing_fails():
    with pytest.raises(SimulationFailed):
        supply.worst({})


# select

def test_select_pins_are_gray():
    assert supply.select_pins(31) == {"sel4": "vdd"}
    assert supply.select_pins(2) == {"sel0": "vdd", "sel1": "vdd"}
    assert supply.select_pins(0) == {}


def test_window_errors_near_a_period_boundary():
    time_s = np.arange(0, 60e-9, 2e-12)
    edges = rippled_edges(24, -5e-12, 20e-12)
    errors = supply.window_errors(time_s, clock(time_s, edges), VDD / 2, 20e-9, 40e-9)
    assert errors.size == 8
    assert supply.peak_to_peak(errors) == pytest.approx(40e-12, abs=2e-14)
