import numpy as np
import pytest

from whitap import interp

T = 2.5e-9
LSB = T / 32


def test_even_rows_have_no_step_error():
    c0 = 400e-12
    edges = np.array([c0, c0 + T / 8] + [c0 + 150e-12 + k * LSB for k in range(4)])
    assert np.allclose(interp.steps(edges), LSB)


def test_late_row_shows_in_two_steps():
    c0 = 400e-12
    rows = [c0 + 150e-12 + k * LSB for k in range(4)]
    rows[1] += 6e-12
    edges = np.array([c0, c0 + T / 8] + rows)
    assert np.allclose(interp.steps(edges) - LSB, [6e-12, -6e-12, 0, 0])


def test_wrap_step_uses_the_reference_pair():
    # a reference pair 8 ps long stretches only the step from row 3 to the next row 0
    c0 = 400e-12
    edges = np.array([c0, c0 + T / 8 + 8e-12] + [c0 + 150e-12 + k * LSB for k in range(4)])
    assert np.allclose(interp.steps(edges) - LSB, [0, 0, 0, 8e-12])


def test_sense_edges_do_not_enter_the_steps():
    c0 = 400e-12
    rows = [c0 + 150e-12 + k * LSB for k in range(4)]
    sense = [c0 + 100e-12, c0 + 250e-12, c0 + 400e-12]
    edges = np.array([c0, c0 + T / 8] + rows + sense)
    assert np.allclose(interp.steps(edges), LSB)


def test_late_midpoint_counts_twice_in_the_sense_spacing():
    c0 = 400e-12
    rows = [c0 + 150e-12 + k * LSB for k in range(4)]
    sense = [c0 + 100e-12, c0 + 255e-12, c0 + 400e-12]
    edges = np.array([c0, c0 + T / 8] + rows + sense)
    assert np.isclose(interp.sense_spacing(edges), 10e-12)


def test_row_spacing_against_the_reference_cell_and_the_late_input():
    c0 = 400e-12
    rows = [c0 + 150e-12 + k * LSB for k in range(4)]
    rows[2] += 3e-12
    edges = np.array([c0, c0 + T / 8] + rows + [0, 0, 0, rows[0] + T / 8 + 4e-12])
    assert np.isclose(interp.row_spacing(edges), 6e-12)
    assert np.isclose(interp.row_spacing(edges, edges[-1]), 2e-12)


def test_sense_step_is_the_fitted_slope():
    spacing = {setting: 10e-12 * setting + (1e-12 if setting == 1 else 0) for setting in range(-3, 4)}
    slope, smallest, largest = interp.sense_step(spacing)
    assert np.isclose(slope, 10e-12, rtol=0.02)
    assert np.isclose(smallest, 9e-12) and np.isclose(largest, 11e-12)


def test_mean_edges_wraps_each_node_near_the_first():
    time_s = np.linspace(0, 4 * T, 4001)
    first = np.where(np.mod(time_s, T) < T / 2, 1.2, 0.0)
    later = np.where(np.mod(time_s - 0.9 * T, T) < T / 2, 1.2, 0.0)
    edges = interp.mean_edges(time_s, np.column_stack([first, later]), ["a", "b"], 4 * T, 2, 0.6)
    assert np.isclose(edges[1] - edges[0], -0.1 * T, atol=2 * T / 4000)


def test_walk_stops_once_the_best_has_both_neighbours():
    worst = {-3: 23, -2: 19, -1: 15, 0: 11, 1: 12, 2: 13, 3: 15}
    read = []
    best, values = interp.walk_to_best(lambda setting: read.append(setting) or worst[setting])
    assert best == 0 and sorted(read) == [-1, 0, 1] and values == {s: worst[s] for s in (-1, 0, 1)}


def test_walk_follows_the_dip_to_the_end_of_the_range():
    worst = {setting: 10 - setting for setting in range(-3, 4)}
    read = []
    best, _ = interp.walk_to_best(lambda setting: read.append(setting) or worst[setting])
    assert best == 3 and sorted(read) == [-1, 0, 1, 2, 3]


def test_secant_pair_brackets_the_target():
    # two close probes on one side, one across; the pair must straddle 312.5 ps
    points = {0.55: 322.0e-12, 0.5677: 312.0e-12, 0.5684: 312.1e-12, 0.60: 297.4e-12}
    pair = interp.secant_pair(points, 312.5e-12)
    assert set(pair) == {0.5684, 0.55}
    assert interp.secant_pair({0.60: 297.4e-12, 0.55: 322.0e-12}, 312.5e-12) == {0.55: 322.0e-12, 0.60: 297.4e-12}


def test_secant_pair_without_a_bracket_takes_the_two_nearest():
    points = {0.50: 330.0e-12, 0.52: 320.0e-12, 0.54: 315.0e-12}
    assert set(interp.secant_pair(points, 312.5e-12)) == {0.54, 0.52}


def test_secant_pair_needs_two_probes():
    with pytest.raises(ValueError):
        interp.secant_pair({0.5: 312.0e-12}, 312.5e-12)
