import numpy as np
import pytest

from whitap import switch
from whitap.sim import SimulationFailed

T = switch.PERIOD_S
VDD = 1.2


def clock(time_s, first_s, stop_s=np.inf, skip=(), delay_s=0.0, high_s=T / 2, edge_s=40e-12):
    """Clock rising at first + k T (+ delay) up to stop, with the cycles in skip left out."""
    wave = np.zeros_like(time_s)
    k = 0
    while first_s + k * T < min(stop_s, time_s[-1]):
        if k not in skip:
            rise = first_s + k * T + delay_s
            up = np.clip((time_s - rise + edge_s / 2) / edge_s, 0, 1)
            down = np.clip((time_s - rise - high_s + edge_s / 2) / edge_s, 0, 1)
            wave += VDD * (up - down)
        k += 1
    return wave


def axis(stop_s=40 * T):
    return np.arange(0, stop_s, 1e-12)


# following clk_bypass

def test_an_output_that_follows_from_the_third_cycle_misses_nothing():
    time_s = axis()
    bypass = clock(time_s, 1e-9)
    out = clock(time_s, 1e-9, skip=(0, 1), delay_s=0.3e-9)
    assert switch.follow(time_s, bypass, out, VDD, 0.5e-9, 30 * T) == (2, 0)


def test_cycles_dropped_after_the_allowance_are_counted():
    time_s = axis()
    bypass = clock(time_s, 1e-9)
    out = clock(time_s, 1e-9, skip=(0, 1, 9, 14), delay_s=0.3e-9)
    assert switch.follow(time_s, bypass, out, VDD, 0.5e-9, 30 * T) == (2, 2)


def test_a_late_start_counts_the_cycles_past_the_allowance():
    time_s = axis()
    bypass = clock(time_s, 1e-9)
    out = clock(time_s, 1e-9, skip=range(8), delay_s=0.3e-9)
    assert switch.follow(time_s, bypass, out, VDD, 0.5e-9, 30 * T) == (8, 3)


def test_an_output_that_never_follows_misses_every_judged_cycle():
    time_s = axis()
    bypass = clock(time_s, 1e-9)
    latency, missing = switch.follow(time_s, bypass, np.zeros_like(time_s), VDD, 0.5e-9, 30 * T)
    assert latency == 29 and missing == 24


def test_an_output_half_a_period_late_is_not_following():
    time_s = axis()
    bypass = clock(time_s, 1e-9)
    out = clock(time_s, 1e-9, delay_s=0.6 * T)
    assert switch.follow(time_s, bypass, out, VDD, 0.5e-9, 30 * T)[1] == 24


def test_too_few_cycles_fail():
    time_s = axis()
    bypass = clock(time_s, 1e-9, stop_s=5 * T)
    with pytest.raises(SimulationFailed):
        switch.follow(time_s, bypass, bypass, VDD, 0.5e-9, 30 * T)


def test_a_garbled_wave_fails():
    time_s = axis()
    bypass = clock(time_s, 1e-9)
    bypass[5000] = np.nan
    with pytest.raises(SimulationFailed):
        switch.judge(time_s, np.column_stack([bypass] + [bypass] * (len(switch.SAVED) - 1)), VDD,
                     [("case", 0.5e-9, 0.5e-9, 30 * T)])


# windows

def waves(time_s, bypass, out):
    columns = [np.zeros_like(time_s)] * len(switch.SAVED)
    columns[switch.SAVED.index("clk")] = bypass
    columns[switch.SAVED.index("clk_out")] = out
    return np.column_stack(columns)


def test_a_runt_after_the_hand_over_sets_the_narrowest_pulse():
    time_s = axis()
    bypass = clock(time_s, 1e-9)
    out = clock(time_s, 1e-9, skip=(0, 1), delay_s=0.3e-9)
    runt = 12 * T + 1e-9 + 0.3e-9 + 0.75 * T
    out = out + VDD * (np.clip((time_s - runt) / 10e-12, 0, 1) - np.clip((time_s - runt - 150e-12) / 10e-12, 0, 1))
    row, = switch.judge(time_s, waves(time_s, bypass, out), VDD, [("case", 0.5e-9, 0.5e-9, 30 * T)])
    assert row["min_pulse_ps"] == pytest.approx(150, abs=1)
    assert row["missing_cycles"] == 0


def test_a_clean_window_reads_half_a_period():
    time_s = axis()
    bypass = clock(time_s, 1e-9)
    out = clock(time_s, 1e-9, skip=(0, 1), delay_s=0.3e-9)
    row, = switch.judge(time_s, waves(time_s, bypass, out), VDD, [("case", 0.5e-9, 0.5e-9, 30 * T)])
    assert row["min_pulse_ps"] == pytest.approx(T / 2 * 1e12, abs=1)
    assert row["latency_cycles"] == 2


def test_a_run_that_ends_early_fails():
    time_s = axis(20 * T)
    bypass = clock(time_s, 1e-9)
    with pytest.raises(SimulationFailed):
        switch.judge(time_s, waves(time_s, bypass, bypass), VDD, [("case", 0.5e-9, 0.5e-9, 30 * T)])


# stimulus

def test_pwl_holds_each_level_until_its_change():
    text = switch.pwl([(0.0, 1), (1e-9, 0), (3e-9, 1)], 1.2, 50e-12)
    values = [float(word) for word in text.split()]
    assert values == pytest.approx([0, 1.2, 1e-9, 1.2, 1.05e-9, 0, 3e-9, 0, 3.05e-9, 1.2])


def test_pwl_rejects_overlapping_changes():
    with pytest.raises(ValueError):
        switch.pwl([(1e-9, 1), (1.02e-9, 0)], 1.2, 50e-12)


def test_the_line_holds_while_powered_down_and_catches_up():
    schedule = switch.Schedule()
    schedule.set(10e-9, "pd", 0)
    schedule.set(30e-9, "pd", 1)
    schedule.set(50e-9, "pd", 0)
    edges = switch.clock_edges([(1e-9, 70e-9)])
    line = switch.line_input(schedule, edges)
    times = np.array([at for at, _ in line])
    assert times.min() >= 10e-9 + switch.LINE_START_S
    assert not np.any((times > 30e-9) & (times < 50e-9 + switch.LINE_START_S))
    assert all(new != old for (_, old), (_, new) in zip(line, line[1:]))


# the output is on the tree at each stop

def enables(time_s, tree_v, bypass_v):
    columns = [np.zeros_like(time_s)] * len(switch.SAVED)
    columns[switch.SAVED.index("xmux.tree_enable")] = np.full_like(time_s, tree_v)
    columns[switch.SAVED.index("xmux.bypass_enable")] = np.full_like(time_s, bypass_v)
    return np.column_stack(columns)


def test_tree_mode_at_the_stop_passes():
    time_s = axis()
    switch.check_tree_mode(time_s, enables(time_s, VDD, 0.0), VDD, [("code 5", 10 * T)])


@pytest.mark.parametrize("tree_v, bypass_v", [(0.0, 0.0), (VDD, VDD), (0.0, VDD)])
def test_stop_off_the_tree_fails(tree_v, bypass_v):
    time_s = axis()
    with pytest.raises(SimulationFailed, match="not on the tree"):
        switch.check_tree_mode(time_s, enables(time_s, tree_v, bypass_v), VDD, [("code 5", 10 * T)])


def test_stop_after_the_run_fails():
    time_s = axis()
    with pytest.raises(SimulationFailed, match="ended before"):
        switch.check_tree_mode(time_s, enables(time_s, VDD, 0.0), VDD, [("code 5", 50 * T)])


def test_only_the_selected_taps_move():
    schedule, _ = switch.plan(VDD)
    body = switch.deck_body(VDD, schedule)
    moving = {k for k in range(32) if f"vph{k} ph{k} 0 pwl(" in body}
    assert moving == {0} | {stop.code for stop in switch.STOPS}
    assert all(f"vph{k} ph{k} 0 0\n" in body for k in set(range(32)) - moving)
