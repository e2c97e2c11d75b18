import numpy as np
import pytest

from whitap import spc
from whitap.sim import SimulationFailed

SWING = spc.SWING_S
GAIN = 0.2e9            # V/s of interval difference, per cycle


def leaky_spreads(offset_s, order, kept):
    """Spread after 4 and 8 cycles of a leaky integrator whose order flips at offset_s."""
    sign = 1 if order == 0 else -1
    spread, readings = 0.0, []
    for cycle in range(spc.CYCLES):
        difference = SWING if cycle < spc.CYCLES // 2 else -SWING
        spread = kept * spread + GAIN * sign * (difference - offset_s)
        readings.append(spread)
    return readings[spc.CYCLES // 2 - 1], readings[-1]


@pytest.mark.parametrize("kept", [1.0, 0.92])
def test_order_offsets_unequal_in_both_orders(kept):
    for order, offset in ((0, 3e-12), (1, -5e-12)):
        middle, end = leaky_spreads(offset, order, kept)
        found, gain = spc.order_offset(middle, end, kept)
        assert found == pytest.approx(offset, abs=1e-16)
        assert gain == pytest.approx(GAIN * sum(kept ** k for k in range(spc.CYCLES)), rel=1e-9)


def test_leak_left_out_misreads():
    middle, end = leaky_spreads(0.0, 0, 0.92)
    assert abs(spc.order_offset(middle, end, 1.0)[0]) > 0.5e-12


def test_flat_spread_fails():
    with pytest.raises(SimulationFailed):
        spc.order_offset(0.0, 0.0, 1.0)


def test_retention():
    common = [0.0]
    for _ in range(8):
        common.append(0.93 * common[-1] + 0.03)
    assert spc.retention(common) == pytest.approx(0.93, abs=1e-9)
    with pytest.raises(SimulationFailed):
        spc.retention([0.1] * 9)


def test_sense_rises():
    rises = spc.sense_rises(4e-12)
    difference = (rises["m"] - rises["a"]) - (rises["b"] - rises["m"])
    half = spc.FIRST_PAIR + spc.CYCLES // 2
    assert np.allclose(difference[:half], 4e-12) and np.allclose(difference[half:], -4e-12)
    assert np.allclose(rises["b"] - rises["a"], spc.SPAN_S)


def latch_waves(threshold_v, vdd=1.2, undecided=()):
    """out_a high while in_a - in_b is below threshold_v, read by the bench at each strobe."""
    stop_s = spc.LATCH_STROBES * spc.LATCH_STROBE_S
    time_s = np.linspace(0, stop_s, 40001)
    ramp = -spc.LATCH_RAMP_V + 2 * spc.LATCH_RAMP_V * time_s / stop_s
    strobe = np.floor((time_s - spc.LATCH_STROBE_S / 2) / spc.LATCH_STROBE_S).astype(int)
    start_ramp = -spc.LATCH_RAMP_V + 2 * spc.LATCH_RAMP_V * (strobe * spc.LATCH_STROBE_S + spc.LATCH_STROBE_S / 2) / stop_s
    out_a = np.where(start_ramp < threshold_v, vdd, 0.0)
    out_b = vdd - out_a
    for k in undecided:
        out_a[strobe == k] = out_b[strobe == k] = vdd / 2
    return time_s, out_a, out_b


def test_latch_threshold():
    step = 2 * spc.LATCH_RAMP_V / spc.LATCH_STROBES
    found = spc.latch_threshold(*latch_waves(3.3e-3), 1.2)
    assert abs(found - 3.3e-3) <= step
    assert spc.latch_threshold(*latch_waves(-3.3e-3), 1.2) == pytest.approx(-found, abs=step)


def test_latch_undecided_near_threshold():
    time_s, out_a, out_b = latch_waves(0.0, undecided=(spc.LATCH_STROBES // 2 - 1, spc.LATCH_STROBES // 2))
    assert abs(spc.latch_threshold(time_s, out_a, out_b, 1.2)) <= 2 * spc.LATCH_RAMP_V / spc.LATCH_STROBES


def test_latch_garbled_fails():
    time_s, out_a, out_b = latch_waves(1.5 * spc.LATCH_RAMP_V)
    with pytest.raises(SimulationFailed):
        spc.latch_threshold(time_s, out_a, out_b, 1.2)
    time_s, out_a, out_b = latch_waves(0.0, undecided=range(17, 24))
    with pytest.raises(SimulationFailed):
        spc.latch_threshold(time_s, out_a, out_b, 1.2)
    time_s, out_a, out_b = latch_waves(-5e-3)
    out_a[time_s > 0.8 * time_s[-1]], out_b[time_s > 0.8 * time_s[-1]] = 1.2, 0.0
    with pytest.raises(SimulationFailed):
        spc.latch_threshold(time_s, out_a, out_b, 1.2)


def test_summary_takes_the_worst_of_either_order(capsys):
    copies = [{"offset0_s": 2e-12, "offset1_s": -6e-12, "gain0_v_per_s": 1.5e9, "gain1_v_per_s": 1.5e9,
               "common0_v": 0.3, "out0": 1, "out1": 0},
              {"offset0_s": -4e-12, "offset1_s": 1e-12, "gain0_v_per_s": 1.5e9, "gain1_v_per_s": 1.5e9,
               "common0_v": 0.3, "out0": 0, "out1": 1}]
    figures = spc.summary(copies, [1.5e-3, -3e-3])
    assert figures["front_end_worst_ps"] == pytest.approx(6.0)
    assert figures["offset_swapped_mean_ps"] == pytest.approx(-1.75)
    assert figures["offset_swapped_worst_ps"] == pytest.approx(2.0)
    assert figures["latch_worst_ps"] == pytest.approx(2.0)
    assert figures["dead_zone_ps"] == pytest.approx(8.0)
    assert "dead_zone_ps = 8" in capsys.readouterr().out
