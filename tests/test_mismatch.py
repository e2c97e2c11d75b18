import numpy as np
import pytest

from whitap import matrix
from whitap.sim import SimulationFailed

T = 2.5e-9
VDD = 1.2


def pulse_train(time_s, rise_s, duty, edge_s=40e-12, period_s=T):
    """Trapezoid clock rising through vdd/2 at rise + k T with the given share high."""
    phase = np.mod(time_s - rise_s + edge_s / 2, period_s)
    return VDD * (np.clip(phase / edge_s, 0, 1) - np.clip((phase - duty * period_s) / edge_s, 0, 1))


# trim codes and the search

@pytest.mark.parametrize("setting, codes", [
    (-3, (1, 1, 0, 0)), (-2, (0, 1, 0, 0)), (-1, (1, 0, 0, 0)), (0, (0, 0, 0, 0)),
    (1, (0, 0, 1, 0)), (2, (0, 0, 0, 1)), (3, (0, 0, 1, 1)),
])
def test_trim_codes(setting, codes):
    assert matrix.trim_codes(setting) == codes


@pytest.mark.parametrize("setting", [-4, 4, 1.5])
def test_trim_codes_out_of_range(setting):
    with pytest.raises(ValueError):
        matrix.trim_codes(setting)


def test_direction():
    assert matrix.direction(1) == -1
    assert matrix.direction(0) == 1
    with pytest.raises(ValueError):
        matrix.direction(2)


def comparator(best):
    """spc_out = 1 (phase 2 late) whenever the setting is past the best place."""
    tried = []

    def decide(setting):
        tried.append(setting)
        return int(setting > best)
    return decide, tried


@pytest.mark.parametrize("best, setting, failed, tried", [
    (0.5, 1, False, [0, 2, 1]),
    (-0.5, -1, False, [0, -2, -1]),
    (1.7, 1, False, [0, 2, 1]),
    (2.5, 3, False, [0, 2, 3]),
    (-2.5, -3, False, [0, -2, -3]),
    (3.5, 3, True, [0, 2, 3]),
    (-3.5, -3, True, [0, -2, -3]),
])
def test_calibrate_follows_the_logic(best, setting, failed, tried):
    decide, seen = comparator(best)
    result, cal_fail, steps = matrix.calibrate(decide)
    assert (result, cal_fail) == (setting, failed)
    assert seen == tried
    assert [s for s, _ in steps] == tried


def test_calibrate_with_swapped_polarity_runs_away():
    seen = []

    def swapped(setting):
        seen.append(setting)
        return int(setting < 0.5)
    result, cal_fail, _ = matrix.calibrate(swapped)
    assert (result, cal_fail) == (-3, True)


def test_calibrate_rejects_a_garbled_decision():
    with pytest.raises(ValueError):
        matrix.calibrate(lambda setting: 0.6)


# edges and duty

def line_waves(time_s, steps_s, duty=0.5):
    rises = np.concatenate([[0.4e-9], 0.4e-9 + np.cumsum(steps_s)])
    return np.column_stack([pulse_train(time_s, r, duty) for r in rises]), rises


def test_cycle_edges_known_answer():
    time_s = np.linspace(0, 6 * T, 60001)
    steps = np.full(32, T / 32)
    steps[5] += 10e-12
    steps[6] -= 10e-12
    phases, rises = line_waves(time_s, steps)
    edges = matrix.cycle_edges(time_s, phases, VDD / 2, 2 * T, T)
    assert edges == pytest.approx(rises + 2 * T, abs=1e-14)


def test_cycle_edges_rejects_a_missing_phase():
    time_s = np.linspace(0, 6 * T, 60001)
    phases, _ = line_waves(time_s, np.full(32, T / 32))
    phases[:, 7] = 0
    with pytest.raises(SimulationFailed):
        matrix.cycle_edges(time_s, phases, VDD / 2, 2 * T, T)


def test_cycle_edges_rejects_a_phase_far_from_its_place():
    time_s = np.linspace(0, 6 * T, 60001)
    steps = np.full(32, T / 32)
    steps[9] += T / 3
    steps[10] -= T / 3
    phases, _ = line_waves(time_s, steps)
    with pytest.raises(SimulationFailed):
        matrix.cycle_edges(time_s, phases, VDD / 2, 2 * T, T)


@pytest.mark.parametrize("duty", [0.41, 0.47, 0.53])
def test_duty_cycle_known_answer(duty):
    time_s = np.linspace(0, 8 * T, 80001)
    wave = pulse_train(time_s, 0.3e-9, duty)
    assert matrix.duty_cycle(time_s, wave, VDD / 2, 2 * T, 7 * T) == pytest.approx(duty, abs=1e-4)
    assert matrix.duty_cycle(time_s, VDD - wave, VDD / 2, 2 * T, 7 * T) == pytest.approx(1 - duty, abs=1e-4)


def test_duty_cycle_needs_a_whole_period():
    time_s = np.linspace(0, 8 * T, 80001)
    with pytest.raises(SimulationFailed):
        matrix.duty_cycle(time_s, pulse_train(time_s, 0.3e-9, 0.5), VDD / 2, 2 * T, 2.9 * T)


def test_duty_cycle_rejects_a_glitch():
    time_s = np.linspace(0, 8 * T, 80001)
    wave = pulse_train(time_s, 0.3e-9, 0.5)
    wave[(time_s > 3 * T + 0.3e-9) & (time_s < 3 * T + 0.4e-9)] = 0
    with pytest.raises(SimulationFailed):
        matrix.duty_cycle(time_s, wave, VDD / 2, 2 * T, 7 * T)


@pytest.mark.parametrize("duties, low, high", [([0.47, 0.41, 0.52], 0.41, 0.52), ([0.52, 0.41, 0.47], 0.41, 0.52)])
def test_duty_extremes_either_order(duties, low, high):
    assert matrix.duty_extremes(duties) == (low, high)


def test_duty_extremes_rejects_nan():
    with pytest.raises(ValueError):
        matrix.duty_extremes([0.5, np.nan])


def test_midpoint_error_sign():
    edges = np.arange(33) * T / 32
    late, early = edges.copy(), edges.copy()
    late[2] += 5e-12
    early[2] -= 5e-12
    assert matrix.midpoint_error(late) == pytest.approx(5e-12)
    assert matrix.midpoint_error(early) == pytest.approx(-5e-12)
    assert matrix.midpoint_error(edges) == pytest.approx(0, abs=1e-18)


# spc window and the select check

def test_window_span_known_answer():
    time_s = np.linspace(0, 60e-9, 60001)
    window_n = np.where((time_s > 7.25e-9) & (time_s < 47.25e-9), 0.0, VDD)
    opened, closed = matrix.window_span(time_s, window_n, VDD / 2, 5e-9)
    assert opened == pytest.approx(7.25e-9, abs=2e-12)
    assert closed == pytest.approx(47.25e-9, abs=2e-12)
    assert matrix.window_span(time_s, window_n, VDD / 2, 50e-9) == (None, None)


def test_window_span_still_open():
    time_s = np.linspace(0, 60e-9, 60001)
    window_n = np.where(time_s > 7.25e-9, 0.0, VDD)
    assert matrix.window_span(time_s, window_n, VDD / 2, 5e-9) == (pytest.approx(7.25e-9, abs=2e-12), None)


@pytest.mark.parametrize("move_s", [3e-12, -3e-12])
def test_edge_shift_sign(move_s):
    time_s = np.linspace(0, 10 * T, 200001)
    reference = pulse_train(time_s, 0.2e-9, 0.5)
    wave = np.where(time_s < 5 * T, pulse_train(time_s, 0.6e-9, 0.5), pulse_train(time_s, 0.6e-9 + move_s, 0.5))
    shift = matrix.edge_shift(time_s, wave, reference, VDD / 2, (1 * T, 4 * T), (6 * T, 9 * T))
    assert shift == pytest.approx(move_s, abs=0.05e-12)


def test_mean_delay_known_answer():
    time_s = np.linspace(0, 10 * T, 200001)
    reference = pulse_train(time_s, 0.2e-9, 0.5)
    assert matrix.mean_delay(time_s, pulse_train(time_s, 0.25e-9, 0.5), reference, VDD / 2, (T, 5 * T)) == \
        pytest.approx(50e-12, abs=0.05e-12)
    # a wave just ahead of the reference is a period late, not early
    assert matrix.mean_delay(time_s, pulse_train(time_s, 0.15e-9, 0.5), reference, VDD / 2, (T, 5 * T)) == \
        pytest.approx(T - 50e-12, abs=0.05e-12)


def test_edge_shift_needs_reference_edges():
    time_s = np.linspace(0, 10 * T, 20001)
    wave = pulse_train(time_s, 0.6e-9, 0.5)
    with pytest.raises(SimulationFailed):
        matrix.edge_shift(time_s, wave, np.zeros_like(time_s), VDD / 2, (T, 4 * T), (6 * T, 9 * T))
