import numpy as np
import pytest

from whitap import isf
from whitap.sim import SimulationFailed

T = 2.5e-9


# kicks

def test_kick_shifts_sign_and_size():
    lead = -300e-12
    offsets = np.array([-100e-12, 0.0, 100e-12])
    shifts = np.array([2e-12, -5e-12, 0.5e-12])
    crossings = 1e-9 + T * np.arange(1, 4)
    kicks = crossings + offsets - isf.KICK_WIDTH_S / 2
    edges = np.concatenate([[crossings[0] - lead - T], crossings - lead + shifts])
    assert isf.kick_shifts(edges, kicks, offsets, lead) == pytest.approx(shifts, abs=1e-16)


def test_kick_shifts_need_an_edge_near_each_kick():
    with pytest.raises(SimulationFailed):
        isf.kick_shifts(np.array([1e-9]), [5e-9], [0.0], -300e-12)


# edges

def test_slew_on_a_ramp():
    time_s = np.linspace(0, 2e-9, 20001)
    wave = np.clip((time_s - 1e-9) / 100e-12, 0, 1) * 1.2
    middle, transition = isf.slew(time_s, wave, 1.2, True, 0.5e-9)
    assert middle == pytest.approx(1.05e-9, abs=1e-14)
    assert transition == pytest.approx(60e-12, abs=1e-14)
    falling = 1.2 - wave
    assert isf.slew(time_s, falling, 1.2, False, 0.5e-9)[0] == pytest.approx(1.05e-9, abs=1e-14)
    with pytest.raises(SimulationFailed):
        isf.slew(time_s, wave, 1.2, False, 0.5e-9)
