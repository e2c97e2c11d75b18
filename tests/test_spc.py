import numpy as np
import pytest

from whitap import spc
from whitap.sim import SimulationFailed

SWING = spc.SWING_S
GAIN = 0.2e9            # V/s of interval difference, per cycle
LEG = 1.5e-3            # V a cycle that the chop moves from one cap to the other


def chopped_spreads(offset_s, order, kept, differences):
    """Spread at the start and after each pair of cycles of a leaky integrator whose order flips
    at offset_s, with a leg error that changes cap every cycle."""
    sign = 1 if order == 0 else -1
    spread, readings = 0.0, [0.0]
    for cycle, difference in enumerate(differences):
        spread = kept * spread + GAIN * sign * (difference - offset_s) + LEG * (-1) ** cycle
        if cycle % 2:
            readings.append(spread)
    return readings


def bench_differences():
    return [SWING if cycle < spc.CYCLES // 2 else -SWING for cycle in range(spc.CYCLES)]


def threshold(order, kept, offset_s):
    """Constant interval difference at which the window ends with equal caps."""
    end = lambda difference: chopped_spreads(offset_s, order, kept, [difference] * spc.CYCLES)[-1]
    low, high = end(-SWING), end(SWING)
    return -SWING + 2 * SWING * low / (low - high)


@pytest.mark.parametrize("kept", [1.0, 0.92, 0.8])
def test_order_offsets_unequal_in_both_orders(kept):
    for order, offset in ((0, 3e-12), (1, -5e-12)):
        found, gain, pair_kept, residual = spc.order_offset(chopped_spreads(offset, order, kept, bench_differences()))
        assert found == pytest.approx(threshold(order, kept, offset), abs=1e-16)
        assert gain == pytest.approx(GAIN * sum(kept ** k for k in range(spc.CYCLES)), rel=1e-9)
        assert pair_kept == pytest.approx(kept ** 2, rel=1e-9)
        assert residual < 1e-12


def test_leg_error_moves_the_offset_only_through_the_leak():
    assert spc.order_offset(chopped_spreads(0.0, 0, 1.0, bench_differences()))[0] == pytest.approx(0, abs=1e-16)
    assert abs(spc.order_offset(chopped_spreads(0.0, 0, 0.92, bench_differences()))[0]) > 0.1e-12


def test_flat_spread_fails():
    with pytest.raises(SimulationFailed):
        spc.order_offset([0.0] * 5)
    with pytest.raises(SimulationFailed):
        spc.order_offset([0.0] * 9)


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
               "common0_v": 0.3, "out0": 1, "out1": 0, "kept0": 0.8, "kept1": 0.8, "residual0_v": 1e-5, "residual1_v": 0,
               "window0": {"pairs": 8, "cut": 0, "chop_high": 4}, "window1": {"pairs": 9, "cut": 0, "chop_high": 5}},
              {"offset0_s": -4e-12, "offset1_s": 1e-12, "gain0_v_per_s": 1.5e9, "gain1_v_per_s": 1.5e9,
               "common0_v": 0.3, "out0": 0, "out1": 1, "kept0": 0.8, "kept1": 0.8, "residual0_v": 0, "residual1_v": 2e-5,
               "window0": {"pairs": 7, "cut": 1, "chop_high": 3}, "window1": {"pairs": 8, "cut": 0, "chop_high": 4}}]
    figures = spc.summary(copies, [1.5e-3, -3e-3])
    assert figures["front_end_worst_ps"] == pytest.approx(6.0)
    assert figures["offset_swapped_mean_ps"] == pytest.approx(-1.75)
    assert figures["offset_swapped_worst_ps"] == pytest.approx(2.0)
    assert figures["latch_worst_ps"] == pytest.approx(2.0)
    assert figures["dead_zone_ps"] == pytest.approx(8.0)
    assert figures["fit_residual_mv"] == pytest.approx(0.02)
    assert (figures["window_pairs_min"], figures["window_pairs_max"], figures["window_cut_pairs"]) == (7, 9, 1)
    assert (figures["window_chop_high_min"], figures["window_chop_high_max"]) == (3, 5)
    assert "dead_zone_ps = 8" in capsys.readouterr().out


# integration window and release sweep

VDD = 1.2
T = spc.PERIOD_S


def square(time_s, rises, high_s=T / 2):
    """Rail-to-rail wave, high from each rise for high_s, with 20 ps linear edges."""
    wave = np.zeros_like(time_s)
    for rise in rises:
        wave = np.maximum(wave, np.clip(np.minimum(time_s - rise + 10e-12, rise + high_s + 10e-12 - time_s) / 20e-12, 0, 1))
    return VDD * wave


def step(time_s, when, rising=True):
    wave = np.clip((time_s - when + 10e-12) / 20e-12, 0, 1)
    return VDD * (wave if rising else 1 - wave)


def window_waves(opened_s, closed_s, pairs=12):
    time_s = np.arange(0, (pairs + 1) * T, 1e-12)
    a = 0.5e-9 + T * np.arange(pairs)
    window_n = VDD - square(time_s, [opened_s], closed_s - opened_s)
    chop = square(time_s, opened_s + 2 * T * np.arange(4), T)
    return time_s, square(time_s, a), square(time_s, a + spc.SPAN_S), window_n, chop


def test_window_pairs_counts_whole_pairs_and_chop():
    b_rise = 0.5e-9 + spc.SPAN_S
    time_s, a, b, window_n, chop = window_waves(b_rise + T + 0.2e-9, b_rise + 9 * T + 0.2e-9)
    assert spc.window_pairs(time_s, a, b, window_n, chop, VDD / 2, 0.0) == {"pairs": 8, "cut": 0, "chop_high": 4}


def test_window_pairs_sees_a_cut_and_a_short_window():
    b_rise = 0.5e-9 + spc.SPAN_S
    time_s, a, b, window_n, chop = window_waves(b_rise + T - 0.1e-9, b_rise + 8 * T + 0.2e-9)
    assert spc.window_pairs(time_s, a, b, window_n, chop, VDD / 2, 0.0) == {"pairs": 7, "cut": 1, "chop_high": 4}


def test_window_that_never_closes_fails():
    time_s, a, b, window_n, chop = window_waves(3e-9, 40e-9)
    with pytest.raises(SimulationFailed):
        spc.window_pairs(time_s, a, b, window_n, chop, VDD / 2, 0.0)
    with pytest.raises(SimulationFailed):
        spc.window_pairs(time_s, a, b, window_n, chop, VDD / 2, 4e-9)


def test_edge_points_start_from_the_level_at_time_zero():
    assert spc.edge_points([1e-9], VDD)[0] == (0.0, VDD)
    points = spc.edge_points([-T / 2 + 1e-9, T / 2 + 1e-9], VDD)
    assert points[0] == (0.0, 0.0)
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    assert spc.edge_points([-T / 2 + 0.5 * spc.EDGE_S / 2], VDD)[0][1] == pytest.approx(VDD / 4)


@pytest.mark.parametrize("offset_s", spc.SWEEP_RELEASES_S)
def test_sweep_timing_puts_the_release_offset_after_a_rise(offset_s):
    rises, stop = spc.sweep_timing(offset_s)
    assert np.any(np.isclose(spc.SWEEP_RELEASE_S - rises, offset_s))
    after = rises[rises > spc.SWEEP_RELEASE_S - spc.SWEEP_NEAR_S][0]
    periods = 2 if abs(after - spc.SWEEP_RELEASE_S) < spc.SWEEP_NEAR_S else 1
    assert stop == pytest.approx(after + periods * T + spc.SWEEP_MARGIN_S)
    assert rises[-1] > stop and rises[0] < -T / 2


def release_nodes(time_s, released_s, opened_s, b_rises, spread_v=1e-4, wrong=()):
    nodes = {"b": square(time_s, b_rises), "clk_count": square(time_s, b_rises),
             "cap_a": np.full_like(time_s, 0.1 + spread_v), "cap_b": np.full_like(time_s, 0.1)}
    for name, level in spc.OPENED_STATE.items():
        when = released_s if name in ("armed", "rst_n") else opened_s
        nodes[name] = step(time_s, when, rising=bool(level) != (name in wrong))
    nodes["window_n"] = step(time_s, opened_s, rising=False)
    return nodes


def test_release_reading():
    time_s = np.arange(0, 8e-9, 1e-12)
    rises = np.array([0.9e-9, 0.9e-9 + T, 0.9e-9 + 2 * T])
    nodes = release_nodes(time_s, rises[1] + T / 2 + 0.4e-9, rises[2] + 0.5e-9, rises)
    found = spc.release_reading(time_s, nodes, VDD / 2, 1.0e-9)
    assert found["rise_offset_s"] == pytest.approx(0.1e-9, abs=2e-12)
    assert found["release_lag_s"] == pytest.approx(0.4e-9, abs=2e-12)
    assert found["open_lag_s"] == pytest.approx(0.5e-9, abs=2e-12)
    assert found["latency_s"] == pytest.approx(rises[2] + 0.5e-9 - 1.0e-9, abs=2e-12)
    assert found["rises_between"] == 1
    assert found["narrowest_s"] == pytest.approx(T / 2, abs=2e-12)
    assert found["spread_v"] == pytest.approx(1e-4)
    assert found["state"] == spc.OPENED_STATE


def test_release_without_opening_fails():
    time_s = np.arange(0, 8e-9, 1e-12)
    rises = np.array([0.9e-9, 0.9e-9 + T, 0.9e-9 + 2 * T])
    nodes = release_nodes(time_s, rises[1] + T / 2 + 0.4e-9, rises[2] + 0.5e-9, rises)
    nodes["window_n"] = np.full_like(time_s, VDD)
    with pytest.raises(SimulationFailed):
        spc.release_reading(time_s, nodes, VDD / 2, 1.0e-9)
    nodes = release_nodes(time_s, rises[1] + T / 2 + 0.4e-9, rises[2] + 0.5e-9, rises)
    with pytest.raises(SimulationFailed):
        spc.release_reading(time_s[time_s < rises[2] + 0.6e-9], {k: v[time_s < rises[2] + 0.6e-9] for k, v in nodes.items()},
                            VDD / 2, 1.0e-9)


def test_sweep_summary_counts_misses_and_spread(capsys):
    time_s = np.arange(0, 8e-9, 1e-12)
    rises = np.array([0.9e-9, 0.9e-9 + T, 0.9e-9 + 2 * T])
    late = rises[1] + T / 2 + 0.4e-9
    readings = [spc.release_reading(time_s, release_nodes(time_s, late, rises[2] + 0.5e-9, rises), VDD / 2, 1.0e-9),
                spc.release_reading(time_s, release_nodes(time_s, late, rises[2] + 0.5e-9, rises, spread_v=-0.6e-3,
                                                          wrong=("count1",)), VDD / 2, 1.0e-9),
                spc.release_reading(time_s, release_nodes(time_s, late - T, rises[2] + 0.5e-9, rises), VDD / 2, 1.0e-9)]
    figures = spc.sweep_summary(readings, 0.7)
    assert figures["release_sweep_points"] == 3
    assert figures["release_misses"] == 2
    assert figures["release_spread_range_uv"] == pytest.approx(700.0)
    assert figures["release_offset_spread_ps"] == pytest.approx(1.0)
    assert "count1" in capsys.readouterr().out
