import numpy as np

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
