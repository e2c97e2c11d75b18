import numpy as np
import pytest

from whitap import mux
from whitap.sim import SimulationFailed

T = mux.PERIOD_S
VDD = 1.2
EDGE_S = 40e-12
CASES = "tests/cases/"


def clock(time_s, rise_s, high_s, period_s=T, edge_s=EDGE_S):
    """Trapezoid clock crossing vdd/2 upward at rise + k period and downward high_s later."""
    phase = np.mod(time_s - rise_s + edge_s / 2, period_s)
    up = np.clip(phase / edge_s, 0, 1)
    down = np.clip((phase - high_s) / edge_s, 0, 1)
    return VDD * (up - down)


def pulse(time_s, start_s, width_s, edge_s=10e-12):
    """One high pulse crossing vdd/2 at start and start + width."""
    up = np.clip((time_s - start_s + edge_s / 2) / edge_s, 0, 1)
    down = np.clip((time_s - start_s - width_s + edge_s / 2) / edge_s, 0, 1)
    return VDD * (up - down)


def axis(stop_s=10 * T, step_s=1e-12):
    return np.arange(0, stop_s, step_s)


# pulses and runts

def test_pulses_of_a_45_percent_clock():
    time_s = axis()
    starts, ends, high = mux.pulses(time_s, clock(time_s, 0.3e-9, 0.45 * T), VDD)
    widths = (ends - starts)[1:-1]
    assert widths[high[1:-1]] == pytest.approx(0.45 * T, abs=0.01e-12)
    assert widths[~high[1:-1]] == pytest.approx(0.55 * T, abs=0.01e-12)


def test_narrowest_pulse_is_the_shorter_phase_either_way():
    time_s = axis()
    assert mux.narrowest_pulse(time_s, clock(time_s, 0.3e-9, 0.45 * T), VDD) == pytest.approx(0.45 * T, abs=0.01e-12)
    assert mux.narrowest_pulse(time_s, clock(time_s, 0.3e-9, 0.60 * T), VDD) == pytest.approx(0.40 * T, abs=0.01e-12)


def test_a_runt_in_the_low_phase_is_found():
    time_s = axis()
    wave = clock(time_s, 0.3e-9, 0.5 * T) + pulse(time_s, 4 * T + 0.3e-9 + 0.8 * T, 30e-12)
    assert mux.narrowest_pulse(time_s, wave, VDD) == pytest.approx(30e-12, abs=0.01e-12)


def test_a_dip_in_the_high_phase_is_found():
    time_s = axis()
    wave = clock(time_s, 0.3e-9, 0.5 * T) - pulse(time_s, 3 * T + 0.3e-9 + 0.2 * T, 55e-12)
    assert mux.narrowest_pulse(time_s, wave, VDD) == pytest.approx(55e-12, abs=0.01e-12)


@pytest.mark.parametrize("widths", [(30e-12, 55e-12), (55e-12, 30e-12)])
def test_the_narrower_of_two_runts_in_both_orders(widths):
    time_s = axis()
    wave = clock(time_s, 0.3e-9, 0.5 * T)
    for k, width in enumerate(widths):
        wave = wave + pulse(time_s, (3 + 3 * k) * T + 0.3e-9 + 0.8 * T, width)
    assert mux.narrowest_pulse(time_s, wave, VDD) == pytest.approx(30e-12, abs=0.01e-12)


def test_the_start_time_leaves_earlier_pulses_out():
    time_s = axis()
    wave = clock(time_s, 0.3e-9, 0.5 * T) + pulse(time_s, 0.3e-9 + 0.8 * T, 30e-12)
    assert mux.narrowest_pulse(time_s, wave, VDD, start_s=2 * T) == pytest.approx(0.5 * T, abs=0.01e-12)


def test_a_partial_runt_counts_as_zero():
    time_s = axis()
    bump = 0.35 / 1.0 * pulse(time_s, 4 * T + 0.3e-9 + 0.8 * T, 100e-12, edge_s=40e-12)
    wave = clock(time_s, 0.3e-9, 0.5 * T) + bump
    assert mux.partial_runts(time_s, wave, VDD) == 1
    assert mux.narrowest_pulse(time_s, wave, VDD) == 0.0


def test_a_small_bump_is_no_runt():
    time_s = axis()
    wave = clock(time_s, 0.3e-9, 0.5 * T) + 0.15 * pulse(time_s, 4 * T + 0.3e-9 + 0.8 * T, 100e-12, edge_s=40e-12)
    assert mux.partial_runts(time_s, wave, VDD) == 0
    assert mux.narrowest_pulse(time_s, wave, VDD) == pytest.approx(0.5 * T, abs=0.01e-12)


def test_a_stalled_output_fails():
    time_s = axis()
    with pytest.raises(SimulationFailed):
        mux.narrowest_pulse(time_s, np.zeros_like(time_s), VDD)


@pytest.mark.parametrize("garble", ["short", "nan", "backwards"])
def test_garbled_waveforms_fail(garble):
    time_s = axis()
    wave = clock(time_s, 0.3e-9, 0.5 * T)
    if garble == "short":
        wave = wave[:-5]
    elif garble == "nan":
        wave[100] = np.nan
    else:
        time_s = time_s[::-1].copy()
    with pytest.raises(SimulationFailed):
        mux.pulses(time_s, wave, VDD)


# duty at each code

def stepped_output(time_s, highs_s, first_rise_s=0.5e-9):
    """One cycle per code: code k high for highs_s[k], the code changing at the middle of each low phase."""
    wave = np.zeros_like(time_s)
    code = np.zeros(len(time_s), dtype=int)
    for k, high in enumerate(highs_s):
        rise = first_rise_s + k * T
        wave += pulse(time_s, rise, high)
        code[time_s >= rise - 0.5 * (T - high)] = k
    return wave, code


def test_duty_of_each_code():
    highs = [0.44 * T, 0.50 * T, 0.53 * T]
    time_s = axis(4 * T)
    wave, code = stepped_output(time_s, highs)
    codes, widths, _, _ = mux.tree_pulses(time_s, wave, code, np.ones(len(time_s), dtype=bool), VDD)
    duties = mux.code_duties(codes, widths)
    assert duties == pytest.approx({0: 44.0, 1: 50.0, 2: 53.0}, abs=1e-3)


def test_a_pulse_with_a_select_change_inside_is_not_counted():
    time_s = axis(4 * T)
    wave, code = stepped_output(time_s, [0.5 * T, 0.5 * T, 0.5 * T])
    code[(time_s > 0.5e-9 + T + 0.2e-9) & (time_s < 0.5e-9 + T + 0.4e-9)] = 7
    codes, _, _, _ = mux.tree_pulses(time_s, wave, code, np.ones(len(time_s), dtype=bool), VDD)
    assert list(codes) == [0, 2]


def test_a_pulse_while_bypass_is_enabled_is_not_counted():
    time_s = axis(4 * T)
    wave, code = stepped_output(time_s, [0.5 * T, 0.5 * T, 0.5 * T])
    tree_only = time_s < 0.5e-9 + T - 0.3e-9
    codes, _, _, _ = mux.tree_pulses(time_s, wave, code, tree_only, VDD)
    assert list(codes) == [0]


def test_only_a_pulse_a_period_after_its_step_is_settled():
    highs = [0.5 * T, 0.48 * T, 0.5 * T, 0.5 * T]
    time_s = axis(5 * T)
    wave, code = stepped_output(time_s, highs)
    code[time_s >= 0.5e-9 + 2 * T - 0.25 * T] = 2
    codes, widths, settled, _ = mux.tree_pulses(time_s, wave, code, np.ones(len(time_s), dtype=bool), VDD, 0.0, T)
    assert list(codes) == [0, 1, 2, 2] and list(settled) == [True, False, False, True]
    assert widths[1] == pytest.approx(0.48 * T, abs=0.01e-12)


def test_tree_pulses_give_the_rise_of_each_clean_pulse():
    time_s = axis(4 * T)
    wave, code = stepped_output(time_s, [0.5 * T, 0.5 * T, 0.5 * T])
    *_, rises = mux.tree_pulses(time_s, wave, code, np.ones(len(time_s), dtype=bool), VDD)
    assert rises == pytest.approx(0.5e-9 + np.arange(3) * T, abs=0.01e-12)


# steps at clk_out

LSB = T / 32


def even_phases(first_s=0.3e-9):
    """Phase node rises modulo the period, T/32 apart from first_s, so the later codes wrap past T."""
    return np.mod(first_s + np.arange(32) * LSB, T)


def replayed_rises(phases, delays, cycles=(3, 7)):
    """clk_out rises of every code in the given output cycles, each its phase rise plus its delay."""
    codes = np.repeat(np.arange(32), len(cycles))
    rises = np.array([phases[k] + delays[k] + cycle * T for k in range(32) for cycle in cycles])
    return codes, rises


def test_even_steps_have_no_dnl_or_inl():
    phases = even_phases(1.9e-9)
    delays = mux.code_delays(*replayed_rises(phases, np.full(32, 420e-12)), phases)
    assert delays[0] == pytest.approx(420e-12, abs=1e-16) and delays[31] == pytest.approx(420e-12, abs=1e-16)
    steps = mux.output_steps(delays, phases)
    assert steps.dnl_lsb == pytest.approx(0, abs=1e-9) and steps.inl_lsb == pytest.approx(0, abs=1e-9)
    assert steps.steps_s[31] == pytest.approx(LSB, abs=1e-16)


def test_a_late_code_shows_in_both_its_steps():
    phases = even_phases(1.9e-9)
    path = np.full(32, 420e-12)
    path[9] += 7.81e-12
    steps = mux.output_steps(mux.code_delays(*replayed_rises(phases, path), phases), phases)
    assert steps.dnl[8] == pytest.approx(0.1, abs=1e-3) and steps.dnl[9] == pytest.approx(-0.1, abs=1e-3)
    assert steps.inl[9] == pytest.approx(0.1, abs=1e-3) and steps.inl_lsb == pytest.approx(0.1, abs=1e-3)


def test_a_short_span_lands_in_the_wrap_step():
    phases = np.mod(0.3e-9 + np.arange(32) * (LSB - 0.5e-12), T)
    steps = mux.output_steps(mux.code_delays(*replayed_rises(phases, np.full(32, 420e-12)), phases), phases)
    assert steps.steps_s[31] == pytest.approx(LSB + 31 * 0.5e-12, abs=1e-16)
    assert steps.dnl_worst == pytest.approx(31 * 0.5e-12 / LSB, abs=1e-6)
    assert steps.inl[31] == pytest.approx(-31 * 0.5e-12 / LSB, abs=1e-6)


@pytest.mark.parametrize("late", [5, 30])
def test_worst_dnl_in_both_orders(late):
    phases = even_phases()
    path = np.full(32, 420e-12)
    path[late] += 15.6e-12
    path[35 - late] -= 7.8e-12
    steps = mux.output_steps(mux.code_delays(*replayed_rises(phases, path), phases), phases)
    assert abs(steps.dnl_worst) == pytest.approx(0.2, abs=1e-3) and steps.dnl_lsb == pytest.approx(0.2, abs=1e-3)
    assert steps.inl_lsb == pytest.approx(0.2, abs=1e-3)


def test_delays_average_across_the_period_seam():
    phases = even_phases()
    codes, rises = replayed_rises(phases, np.full(32, T - 1e-12))
    rises[codes == 4] += np.array([3e-12, 1e-12])
    delays = mux.code_delays(codes, rises, phases)
    assert delays[4] == pytest.approx(1e-12, abs=1e-16)
    assert delays[5] == pytest.approx(T - 1e-12, abs=1e-16)


def test_a_code_without_an_edge_fails():
    phases = even_phases()
    codes, rises = replayed_rises(phases, np.full(32, 420e-12))
    delays = mux.code_delays(codes[codes != 17], rises[codes != 17], phases)
    with pytest.raises(SimulationFailed, match="17"):
        mux.output_steps(delays, phases)


def test_steps_that_go_backwards_fail():
    phases = even_phases()
    path = np.full(32, 420e-12)
    path[12] += 1.2 * LSB
    with pytest.raises(SimulationFailed):
        mux.output_steps(mux.code_delays(*replayed_rises(phases, path), phases), phases)


@pytest.mark.parametrize("order", [(44.0, 52.0), (52.0, 44.0)])
def test_worst_duty_low_side_in_both_orders(order):
    assert mux.worst_duty(dict(enumerate(order))) == (44.0, 44.0, 52.0)


@pytest.mark.parametrize("order", [(47.0, 54.0), (54.0, 47.0)])
def test_worst_duty_high_side_in_both_orders(order):
    assert mux.worst_duty(dict(enumerate(order))) == (54.0, 47.0, 54.0)


def test_worst_duty_needs_a_code():
    with pytest.raises(SimulationFailed):
        mux.worst_duty({})


def test_duty_from_edge_phases():
    assert mux.duty_of(0.3e-9, 1.3e-9, T) == pytest.approx(40.0)
    assert mux.duty_of(2.0e-9, 0.5e-9, T) == pytest.approx(40.0)
    assert mux.duty_of(0.5e-9, 2.0e-9, T) == pytest.approx(60.0)


# select state

def gray(code):
    return code ^ (code >> 1)


def test_gray_decode_of_every_code():
    codes = np.arange(32)
    bits = np.array([[(gray(c) >> b) & 1 for b in range(5)] for c in codes])
    assert list(mux.gray_to_code(bits)) == list(codes)


def test_gray_decode_needs_five_bits():
    with pytest.raises(SimulationFailed):
        mux.gray_to_code(np.zeros((3, 4), dtype=int))


def sweep_states(skip=None, bypass_codes=range(32)):
    """Sample-per-event traces of code and enables: a bypass round trip at each code, then both sweeps."""
    code, tree, bypass = [0], [True], [False]

    def hold(c, t, b, count=3):
        code.extend([c] * count)
        tree.extend([t] * count)
        bypass.extend([b] * count)

    for c in bypass_codes:
        hold(c, True, False)
        hold(c, False, False)
        hold((c + 1) % 32, False, True)
        hold((c + 1) % 32, False, False)
        hold((c + 1) % 32, True, False)
    for c in [*range(1, 32), 0, 31, *range(30, -1, -1)]:
        if c != skip:
            hold(c, True, False)
    time_s = np.arange(len(code)) * 1e-9
    return time_s, np.array(code), np.array(tree), np.array(bypass)


def test_full_coverage_leaves_nothing_out():
    time_s, code, tree, bypass = sweep_states()
    assert mux.coverage(time_s, code, tree, bypass, start_s=0.5e-9) == []


def test_coverage_names_a_missing_step():
    time_s, code, tree, bypass = sweep_states(skip=17)
    missing = mux.coverage(time_s, code, tree, bypass, start_s=0.5e-9)
    assert "step 16->17" in missing and "step 18->17" in missing
    assert "step 16->18" not in missing


def test_coverage_names_a_code_without_bypass():
    time_s, code, tree, bypass = sweep_states(bypass_codes=[c for c in range(32) if c != 9])
    missing = mux.coverage(time_s, code, tree, bypass, start_s=0.5e-9)
    assert "tree to bypass at 9" in missing and "bypass to tree at 10" in missing


def test_coverage_needs_the_bypass_clock_engaged():
    time_s, code, tree, bypass = sweep_states()
    bypass[:] = False
    assert any(item.startswith("bypass not engaged") for item in mux.coverage(time_s, code, tree, bypass, 0.5e-9))


@pytest.mark.parametrize("first", [2, 4])
def test_longest_overlap_in_both_orders(first):
    time_s = np.arange(20) * 1e-10
    tree = np.ones(20, dtype=bool)
    bypass = np.zeros(20, dtype=bool)
    bypass[2:2 + first] = True
    bypass[10:10 + 6 - first] = True
    assert mux.overlap_s(time_s, tree, bypass) == pytest.approx(4e-10)


def test_overlap_of_the_enables():
    time_s = np.arange(10) * 1e-10
    tree = np.array([1, 1, 1, 1, 0, 0, 0, 0, 0, 0], dtype=bool)
    bypass = np.array([0, 0, 1, 1, 1, 1, 0, 0, 0, 0], dtype=bool)
    assert mux.overlap_s(time_s, tree, bypass) == pytest.approx(2e-10)
    assert mux.overlap_s(time_s, tree, ~tree) == 0.0


# walk and logic drivers

def test_walk_plan_steps_by_one_where_bypass_is_off():
    plan = mux.walk_plan()
    sweep = [code for code, _ in plan[mux.SETTLE_CYCLES + 32 * (mux.BYPASS_ON_CYCLES + mux.BYPASS_OFF_CYCLES) - 1:]]
    steps = {(a, b) for a, b in zip(sweep, sweep[1:]) if a != b}
    assert steps == {(k, (k + s) % 32) for k in range(32) for s in (1, -1)}
    assert {code for code, bypass in plan if bypass} == set(range(32))


def test_sample_edges_follow_the_selected_phase():
    falls = np.arange(32) * T / 32
    plan = [(0, 0)] * 4 + [(1, 0), (2, 0), (1, 0)] + [(1, 0)] * 3
    edges = mux.sample_edges(plan, falls)
    assert np.all(np.diff(edges) > T / 2)
    # the tree shows plan[i] between edges i + 1 and i + 2
    for i, (code, _) in enumerate(plan[:-1]):
        assert np.mod(edges[i + 2] - falls[code] + T / 2, T) == pytest.approx(T / 2, abs=1e-15)


def enable_states(plan, asked_to_off=1, asked_to_on=3, cleared_to_off=2, cleared_to_on=3):
    """Code, tree and bypass enables a cycle, as the run showed them: index k is the cycle from sampling edge k.

    A plan entry is sampled at its own edge and shown from the next, and the clock switch's
    latencies are in cycles from the edge that samples bypass.
    """
    code = [plan[0][0]] + [c for c, _ in plan[:-1]]
    asked = np.array([b for _, b in plan], dtype=bool)
    changes = []
    for i in np.flatnonzero(asked[1:] & ~asked[:-1]) + 1:
        changes += [(i + asked_to_off, "tree", False), (i + asked_to_on, "bypass", True)]
    for i in np.flatnonzero(asked[:-1] & ~asked[1:]) + 1:
        changes += [(i + cleared_to_off, "bypass", False), (i + cleared_to_on, "tree", True)]
    enables = {"tree": np.ones(len(plan), dtype=bool), "bypass": np.zeros(len(plan), dtype=bool)}
    for at, name, level in sorted(changes):
        enables[name][at:] = level
    return np.arange(len(plan)) * T, np.array(code), enables["tree"], enables["bypass"]


def test_replay_plan_steps_every_code_both_ways_and_its_trips():
    plan, _, _ = mux.replay_plan({25}, {8, 11})
    time_s, code, tree, bypass = enable_states(plan)
    exits, entries = mux.plan_trips(plan)
    assert (exits, entries) == ([8, 11, 25], [9, 12, 24])
    assert mux.coverage(time_s, code, tree, bypass, mux.REPLAY_SETTLE_CYCLES * T, exits=exits, entries=entries) == []


def test_replay_plan_missing_a_trip_is_named():
    plan, _, _ = mux.replay_plan({25}, {8})
    time_s, code, tree, bypass = enable_states(plan)
    missing = mux.coverage(time_s, code, tree, bypass, mux.REPLAY_SETTLE_CYCLES * T, exits=[8, 11, 25], entries=[9])
    assert missing == ["tree to bypass at 11"]


def test_a_plan_without_trips_fails_coverage():
    plan, _, _ = mux.replay_plan(set(), set())
    time_s, code, tree, bypass = enable_states(plan)
    assert "bypass never engaged" in mux.coverage(time_s, code, tree, bypass, 0.0, exits=[], entries=[])


def test_replay_plan_turns_after_the_up_walk():
    plan, skewed, turn = mux.replay_plan({25}, {8, 11})
    first, first_skewed, first_turn = mux.replay_plan({25}, set())
    assert turn == first_turn and plan[:turn] == first[:turn]
    assert {i: d for i, d in skewed.items() if i < turn} == {i: d for i, d in first_skewed.items() if i < turn}
    assert [code for code, _ in plan[turn - 2:turn]] == [0, 0] and plan[turn][0] == 31


def test_replay_plan_is_far_shorter_than_the_reference():
    plan, _, _ = mux.replay_plan({25}, {8, 11})
    assert len(plan) < len(mux.walk_plan()) / 2


def test_plan_trips_of_the_reference_plan_are_every_code():
    assert mux.plan_trips(mux.walk_plan()) == (list(range(32)), list(range(32)))


def test_spread_trip_is_half_a_period_from_the_bypass_clock():
    sample = np.mod(0.3e-9 + np.arange(32) * T / 32, T)
    code = mux.spread_trip(sample, 1.0e-9)
    assert code == 25
    assert abs(mux.wrapped(sample[code] - 1.0e-9 - T / 2)) <= T / 64


def test_spread_trip_needs_every_code():
    with pytest.raises(SimulationFailed):
        mux.spread_trip(np.zeros(31), 0.0)


@pytest.mark.parametrize("bypass_s", [0.0, 1.0e-9, 2.45e-9])
def test_hazard_trips_bring_each_race_within_half_a_step(bypass_s):
    sample = np.mod(0.3e-9 + np.arange(32) * T / 32, T)
    exit_delay, entry_delay = 60e-12, 218e-12
    trips = mux.hazard_trips(sample, bypass_s, exit_delay, entry_delay)
    plan, _, _ = mux.replay_plan(set(), trips)
    exits, entries = mux.plan_trips(plan)
    assert min(abs(mux.wrapped(sample[c] + exit_delay - bypass_s)) for c in exits) <= T / 64 + 1e-15
    assert min(abs(mux.wrapped(sample[c] - bypass_s - entry_delay)) for c in entries) <= T / 64 + 1e-15


def test_hazard_trips_can_share_one_trip():
    sample = np.mod(np.arange(32) * T / 32, T)
    trips = mux.hazard_trips(sample, 0.0, 0.0, T / 32)
    assert trips == {0}


def test_wrapped_folds_into_half_periods():
    assert mux.wrapped([0.0, 0.4 * T, 0.6 * T, -0.6 * T, T]) == pytest.approx([0.0, 0.4 * T, -0.4 * T, 0.4 * T, 0.0])


def enable_waves(time_s, tree_falls, bypass_falls, sample_rise=0.3e-9, bypass_rise=1.6e-9):
    """Saved vectors with the two enables falling once each and both flip-flop clocks running."""
    waves = np.zeros((len(time_s), len(mux.REPLAY_NODES)))
    waves[:, mux.SAMPLE_CLOCK] = clock(time_s, sample_rise, 0.5 * T)
    waves[:, mux.BYPASS_CLOCK] = clock(time_s, bypass_rise, 0.5 * T)
    waves[:, mux.TREE_ENABLE] = VDD * (time_s < tree_falls)
    waves[:, mux.BYPASS_ENABLE] = VDD * ((time_s > 2 * T) & (time_s < bypass_falls))
    return waves


def test_switch_delays_from_the_enable_falls():
    time_s = axis(10 * T)
    waves = enable_waves(time_s, 4 * T + 0.3e-9 + 60e-12, 7 * T + 1.6e-9 + 218e-12)
    delays = mux.switch_delays(time_s, waves, VDD)
    assert delays == pytest.approx((60e-12, 218e-12), abs=1e-12)


def test_switch_delays_need_a_hand_over():
    time_s = axis(10 * T)
    waves = enable_waves(time_s, 20 * T, 20 * T)
    with pytest.raises(SimulationFailed):
        mux.switch_delays(time_s, waves, VDD)


def test_race_margins_are_signed():
    time_s = axis(10 * T)
    waves = enable_waves(time_s, 4 * T + 1.6e-9 + 30e-12, 7 * T + 0.3e-9 - 45e-12)
    exit_margin, entry_margin = mux.race_margins(time_s, waves, VDD, 0.0)
    assert exit_margin == pytest.approx(-30e-12, abs=1e-12)
    assert entry_margin == pytest.approx(45e-12, abs=1e-12)


def test_each_walk_step_is_one_gray_bit():
    plan, _, _ = mux.replay_plan({25}, {8, 11})
    visible = [(a, b) for (a, x), (b, y) in zip(plan, plan[1:]) if a != b and not x and not y]
    assert all(bin(mux.gray(a) ^ mux.gray(b)).count("1") == 1 for a, b in visible)


def test_skewed_steps_change_every_bit_both_ways_in_both_orders():
    plan, skewed, _ = mux.replay_plan(set(), set())
    edges = np.arange(len(plan) + 2) * T + 0.3e-9
    changes = mux.skewed_changes(plan, edges, skewed)
    seen = set()
    for (index, delays), (at, pin) in zip(sorted(skewed.items()), changes):
        bit = int(pin[3])
        rising = mux.gray(plan[index][0]) >> bit & 1
        first = "bit 0" if delays[0] == 0 else "bit 4"
        seen.add((bit, rising, first))
        assert at - edges[index] == pytest.approx(-mux.SKEW_LEAD_S + delays[bit])
        assert plan[index + 1] == plan[index]
    assert {(bit, rising) for bit, rising, _ in seen} == {(bit, level) for bit in range(5) for level in (0, 1)}
    assert {first for _, _, first in seen} == {"bit 0", "bit 4"}


def test_skew_delays_span_100_ps_in_both_orders():
    assert mux.skew_delays(1) == pytest.approx((0, 25e-12, 50e-12, 75e-12, 100e-12))
    assert mux.skew_delays(-1) == pytest.approx((100e-12, 75e-12, 50e-12, 25e-12, 0))


def test_select_events_change_one_bit_at_the_middle():
    plan = [(0, 0)] * 4 + [(1, 0), (2, 0), (2, 1), (2, 0)]
    edges = np.arange(len(plan) + 2) * T
    times, pins, levels = zip(*mux.select_events(plan, edges))
    assert times == pytest.approx((3.5 * T, 4.5 * T, 5.5 * T, 6.5 * T))
    assert pins == ("sel0", "sel1", "bypass", "bypass") and levels == (1, 1, 1, 0)


def test_select_events_put_a_skewed_bit_near_the_edge():
    plan = [(0, 0)] * 4 + [(1, 0), (1, 0)]
    edges = np.arange(len(plan) + 2) * T
    events = mux.select_events(plan, edges, {4: mux.skew_delays(-1)})
    assert events == [(pytest.approx(4 * T - mux.SKEW_LEAD_S + 100e-12), "sel0", 1)]


def test_a_skewed_step_of_two_bits_is_refused():
    plan = [(0, 0)] * 4 + [(2, 0), (2, 0)]
    with pytest.raises(ValueError):
        mux.skewed_changes(plan, np.arange(8) * T, {4: mux.skew_delays(1)})


# pulses inside windows

def test_window_pulses_see_only_their_windows():
    time_s = axis(12 * T)
    wave = clock(time_s, 0.3e-9, 0.5 * T) + pulse(time_s, 2 * T + 0.3e-9 + 0.8 * T, 30e-12)
    assert mux.window_pulses(time_s, wave, VDD, [(5 * T, 8 * T)]) == (pytest.approx(0.5 * T, abs=0.01e-12), 0)
    assert mux.window_pulses(time_s, wave, VDD, [(5 * T, 8 * T), (2 * T, 4 * T)])[0] == pytest.approx(30e-12, abs=0.01e-12)


def test_window_pulses_count_a_partial_runt():
    time_s = axis()
    bump = 0.35 * pulse(time_s, 4 * T + 0.3e-9 + 0.8 * T, 100e-12, edge_s=40e-12)
    assert mux.window_pulses(time_s, clock(time_s, 0.3e-9, 0.5 * T) + bump, VDD, [(3.5 * T, 6 * T)]) == (0.0, 1)


def test_window_pulses_need_pulses():
    time_s = axis()
    with pytest.raises(SimulationFailed):
        mux.window_pulses(time_s, clock(time_s, 0.3e-9, 0.5 * T), VDD, [(20 * T, 21 * T)])


# replay inputs and calibration

def periods(count=32, high_s=0.5 * T):
    grid = np.linspace(0, T, 501)
    return [(grid, clock(grid, 0.1e-9 + k * T / 32, high_s)) for k in range(count)]


def test_check_phases_takes_32_periods():
    assert len(mux.check_phases(periods(), VDD, T)) == 32
    with pytest.raises(SimulationFailed):
        mux.check_phases(periods(31), VDD, T)


def test_check_phases_needs_one_whole_period():
    phases = periods()
    phases[3] = (phases[3][0] * 0.9, phases[3][1])
    with pytest.raises(SimulationFailed):
        mux.check_phases(phases, VDD, T)


def test_check_phases_needs_both_crossings():
    phases = periods()
    phases[7] = (phases[7][0], np.full_like(phases[7][1], VDD))
    with pytest.raises(SimulationFailed):
        mux.check_phases(phases, VDD, T)


def test_phase_edges_across_the_seam():
    grid = np.linspace(0, T, 251)
    rise, fall = mux.phase_edges(grid, clock(grid, T - 3e-12, 0.45 * T), VDD / 2, T)
    assert rise == pytest.approx(T - 3e-12, abs=0.01e-12)
    assert fall == pytest.approx(0.45 * T - 3e-12, abs=0.01e-12)


def test_calibrate_reads_the_sampling_delay():
    time_s = axis(4 * T)
    waves = np.zeros((len(time_s), len(mux.REPLAY_NODES)))
    fall0 = 0.1e-9 + 0.5 * T
    waves[:, mux.SAMPLE_CLOCK] = clock(time_s, fall0 + 0.35e-9, 0.5 * T)
    waves[:, mux.BYPASS_CLOCK] = clock(time_s, 1.7e-9, 0.5 * T)
    sample, bypass = mux.calibrate(time_s, waves, periods(), VDD, T)
    assert sample[0] == pytest.approx(fall0 + 0.35e-9, abs=0.01e-12)
    assert sample[5] - sample[4] == pytest.approx(T / 32, abs=0.01e-12)
    assert bypass == pytest.approx(1.7e-9, abs=0.01e-12)


def test_calibrate_needs_code_0():
    time_s = axis(4 * T)
    waves = np.zeros((len(time_s), len(mux.REPLAY_NODES)))
    waves[:, mux.SAMPLE_CLOCK] = clock(time_s, 0.6e-9, 0.5 * T)
    waves[:, mux.BYPASS_CLOCK] = clock(time_s, 1.7e-9, 0.5 * T)
    waves[:, 3] = VDD
    with pytest.raises(SimulationFailed):
        mux.calibrate(time_s, waves, periods(), VDD, T)


# netlist and waveform files

def test_gate_load_copies_the_input_stage():
    load = mux.gate_load(CASES + "mux_gate_load.spice", "twostage", "clk", "drive", "copy")
    assert load.splitlines() == [
        "XP1_copy copy_mid drive vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "XN1_copy copy_mid drive 0 0 sg13_lv_nmos w=1u l=0.13u",
    ]


def test_gate_load_needs_the_port():
    with pytest.raises(SimulationFailed):
        mux.gate_load(CASES + "mux_gate_load.spice", "twostage", "nonet", "drive", "copy")


def test_rx_devices_names():
    assert mux.rx_devices(CASES + "mux_gate_load.spice") == ["n.xrx.xm1.nsg13_lv_pmos", "n.xrx.xm2.nsg13_lv_nmos"]


def test_read_pwl_round_trip(tmp_path):
    time_s = np.linspace(0, T, 11)
    mux.write_pwl(tmp_path, [(time_s, np.sin(time_s / T))])
    back = mux.read_pwl(tmp_path / "phase0.pwl")
    assert back[0] == pytest.approx(time_s) and back[1] == pytest.approx(np.sin(time_s / T), abs=1e-6)


def test_read_pwl_missing_and_garbled(tmp_path):
    with pytest.raises(SimulationFailed):
        mux.read_pwl(tmp_path / "phase0.pwl")
    with pytest.raises(SimulationFailed):
        mux.read_pwl(CASES + "mux_garbled.pwl")


def test_last_edges_of_a_steady_clock():
    time_s = axis(8 * T)
    rise, fall, moved = mux.last_edges(time_s, clock(time_s, 0.7e-9, 0.42 * T), VDD / 2, T)
    assert rise == pytest.approx(0.7e-9, abs=0.01e-12)
    assert fall == pytest.approx(0.7e-9 + 0.42 * T, abs=0.01e-12)
    assert moved < 0.01e-12


def test_two_periods_average_on_a_rising_grid():
    time_s = np.sort(np.concatenate([np.linspace(0, 3 * T, 301), np.linspace(0, 3 * T, 301) + 1e-15]))
    wave = clock(time_s, 0.7e-9, 0.42 * T)
    grid, mean = mux.two_periods(time_s, wave, T, T)
    assert grid[0] == 0 and grid[-1] == pytest.approx(T)
    assert np.all(np.diff(grid) > 0)
    assert mean == pytest.approx(clock(grid + T, 0.7e-9, 0.42 * T), abs=1e-9)


def test_run_effort_from_rusage():
    text = "Total iterations = 5266\nTransient iterations = 4861\nTransient timepoints = 1220\n"
    assert mux.run_effort(text) == {"mux_points": 1220, "mux_iterations": 4861}
    with pytest.raises(SimulationFailed):
        mux.run_effort("Transient iterations = 4861\n")
