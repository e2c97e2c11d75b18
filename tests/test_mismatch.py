import os
from pathlib import Path

import numpy as np
import pytest

from whitap import lockpoint, mismatch, trim_search
from whitap.sim import SimulationFailed

CASES = Path(__file__).parent / "cases"
T = 2.5e-9
VDD = 1.2


def pulse_train(time_s, rise_s, duty, edge_s=40e-12, period_s=T):
    """Trapezoid clock rising through vdd/2 at rise + k T with the given share high."""
    phase = np.mod(time_s - rise_s + edge_s / 2, period_s)
    return VDD * (np.clip(phase / edge_s, 0, 1) - np.clip((phase - duty * period_s) / edge_s, 0, 1))


# trim codes

@pytest.mark.parametrize("setting, codes", [
    (-3, (1, 1, 0, 0)), (-2, (0, 1, 0, 0)), (-1, (1, 0, 0, 0)), (0, (0, 0, 0, 0)),
    (1, (0, 0, 1, 0)), (2, (0, 0, 0, 1)), (3, (0, 0, 1, 1)),
])
def test_trim_codes(setting, codes):
    assert mismatch.trim_codes(setting) == codes


@pytest.mark.parametrize("setting", [-4, 4, 1.5])
def test_trim_codes_out_of_range(setting):
    with pytest.raises(ValueError):
        mismatch.trim_codes(setting)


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
    edges = mismatch.cycle_edges(time_s, phases, VDD / 2, 2 * T, T)
    assert edges == pytest.approx(rises + 2 * T, abs=1e-14)


def test_cycle_edges_rejects_a_missing_phase():
    time_s = np.linspace(0, 6 * T, 60001)
    phases, _ = line_waves(time_s, np.full(32, T / 32))
    phases[:, 7] = 0
    with pytest.raises(SimulationFailed):
        mismatch.cycle_edges(time_s, phases, VDD / 2, 2 * T, T)


def test_cycle_edges_rejects_a_phase_far_from_its_place():
    time_s = np.linspace(0, 6 * T, 60001)
    steps = np.full(32, T / 32)
    steps[9] += T / 3
    steps[10] -= T / 3
    phases, _ = line_waves(time_s, steps)
    with pytest.raises(SimulationFailed):
        mismatch.cycle_edges(time_s, phases, VDD / 2, 2 * T, T)


@pytest.mark.parametrize("duty", [0.41, 0.47, 0.53])
def test_duty_cycle_known_answer(duty):
    time_s = np.linspace(0, 8 * T, 80001)
    wave = pulse_train(time_s, 0.3e-9, duty)
    assert mismatch.duty_cycle(time_s, wave, VDD / 2, 2 * T, 7 * T) == pytest.approx(duty, abs=1e-4)
    assert mismatch.duty_cycle(time_s, VDD - wave, VDD / 2, 2 * T, 7 * T) == pytest.approx(1 - duty, abs=1e-4)


def test_duty_cycle_needs_a_whole_period():
    time_s = np.linspace(0, 8 * T, 80001)
    with pytest.raises(SimulationFailed):
        mismatch.duty_cycle(time_s, pulse_train(time_s, 0.3e-9, 0.5), VDD / 2, 2 * T, 2.9 * T)


def test_duty_cycle_rejects_a_glitch():
    time_s = np.linspace(0, 8 * T, 80001)
    wave = pulse_train(time_s, 0.3e-9, 0.5)
    wave[(time_s > 3 * T + 0.3e-9) & (time_s < 3 * T + 0.4e-9)] = 0
    with pytest.raises(SimulationFailed):
        mismatch.duty_cycle(time_s, wave, VDD / 2, 2 * T, 7 * T)


@pytest.mark.parametrize("duties, low, high", [([0.47, 0.41, 0.52], 0.41, 0.52), ([0.52, 0.41, 0.47], 0.41, 0.52)])
def test_duty_extremes_either_order(duties, low, high):
    assert mismatch.duty_extremes(duties) == (low, high)


def test_duty_extremes_rejects_nan():
    with pytest.raises(ValueError):
        mismatch.duty_extremes([0.5, np.nan])


# midpoint error, best setting and calibration error

def test_midpoint_errors_sign_and_span():
    early = 0.4e-9 + T * np.arange(6)
    late = early + T / 8
    middle = early + T / 16 + np.array([5e-12, -5e-12, 0, 2e-12, 2e-12, 2e-12])
    errors = mismatch.midpoint_errors(early, middle, late, 0, early[4] + T / 8)
    assert errors == pytest.approx([5e-12, -5e-12, 0, 2e-12, 2e-12], abs=1e-18)
    assert mismatch.midpoint_errors(early, middle, late, early[2], early[4] + T / 8 - 1e-12).size == 2


def test_midpoint_errors_rejects_a_middle_past_the_late_end():
    early = 0.4e-9 + T * np.arange(3)
    with pytest.raises(SimulationFailed):
        mismatch.midpoint_errors(early, early + T / 4, early + T / 8, 0, 3 * T)


def test_settled_midpoint_from_falling_edges():
    time_s = np.linspace(0, 8 * T, 160001)
    fall = 0.4e-9 + T / 2
    nodes = np.column_stack([VDD - pulse_train(time_s, fall + shift, 0.5)
                             for shift in (0, T / 16 + 3e-12, T / 8)])
    assert mismatch.settled_midpoint(time_s, nodes, VDD / 2, (T, 7 * T)) == pytest.approx(3e-12, abs=0.05e-12)
    with pytest.raises(SimulationFailed):
        mismatch.settled_midpoint(time_s, nodes, VDD / 2, (5 * T, 7 * T), 3)


def read_midpoint_table(name):
    """Rows of setting and midpoint error in ps; the file's last line names the best setting."""
    rows = [line.split() for line in (CASES / name).read_text().splitlines() if line.strip() and not line.startswith("#")]
    errors = {int(setting): float(value) * 1e-12 for setting, value in rows[:-1]}
    assert rows[-1][0] == "best"
    return errors, int(rows[-1][1])


@pytest.mark.parametrize("name", ["midpoint_rising.txt", "midpoint_past_the_top.txt", "midpoint_tie.txt"])
def test_best_setting_from_a_table(name):
    errors, best = read_midpoint_table(name)
    assert mismatch.best_setting(errors) == best


def test_best_setting_needs_every_setting():
    errors, _ = read_midpoint_table("midpoint_rising.txt")
    del errors[3]
    with pytest.raises(ValueError):
        mismatch.best_setting(errors)
    errors[3] = np.nan
    with pytest.raises(ValueError):
        mismatch.best_setting(errors)


@pytest.mark.parametrize("picked, best, steps", [(1, 1, 0), (-1, 1, 2), (3, -3, 6), (0, -2, 2)])
def test_cal_error_steps(picked, best, steps):
    assert mismatch.cal_error_steps(picked, best) == steps


@pytest.mark.parametrize("picked, best", [(4, 0), (0, -4), (0.5, 0)])
def test_cal_error_steps_rejects_a_setting_out_of_range(picked, best):
    with pytest.raises(ValueError):
        mismatch.cal_error_steps(picked, best)


def test_search_and_best_setting_agree_on_a_linear_trim():
    """A comparator without offset on a midpoint that moves 5 ps a setting from -7 ps at 0 settles on the best setting."""
    errors = {setting: (-7 + 5 * setting) * 1e-12 for setting in mismatch.SETTINGS}

    def decide(setting):
        late = errors[setting] > 0
        return trim_search.decision(int(late), int(not late))
    result = trim_search.search(decide)
    assert mismatch.cal_error_steps(result.setting, mismatch.best_setting(errors)) == 0


# spc window and the select check

def test_window_span_known_answer():
    time_s = np.linspace(0, 60e-9, 60001)
    window_n = np.where((time_s > 7.25e-9) & (time_s < 47.25e-9), 0.0, VDD)
    opened, closed = mismatch.window_span(time_s, window_n, VDD / 2, 5e-9)
    assert opened == pytest.approx(7.25e-9, abs=2e-12)
    assert closed == pytest.approx(47.25e-9, abs=2e-12)
    assert mismatch.window_span(time_s, window_n, VDD / 2, 50e-9) == (None, None)


def test_window_span_still_open():
    time_s = np.linspace(0, 60e-9, 60001)
    window_n = np.where(time_s > 7.25e-9, 0.0, VDD)
    assert mismatch.window_span(time_s, window_n, VDD / 2, 5e-9) == (pytest.approx(7.25e-9, abs=2e-12), None)


@pytest.mark.parametrize("move_s", [3e-12, -3e-12])
def test_edge_shift_sign(move_s):
    time_s = np.linspace(0, 10 * T, 200001)
    reference = pulse_train(time_s, 0.2e-9, 0.5)
    wave = np.where(time_s < 5 * T, pulse_train(time_s, 0.6e-9, 0.5), pulse_train(time_s, 0.6e-9 + move_s, 0.5))
    shift = mismatch.edge_shift(time_s, wave, reference, VDD / 2, (1 * T, 4 * T), (6 * T, 9 * T))
    assert shift == pytest.approx(move_s, abs=0.05e-12)


def test_mean_delay_known_answer():
    time_s = np.linspace(0, 10 * T, 200001)
    reference = pulse_train(time_s, 0.2e-9, 0.5)
    assert mismatch.mean_delay(time_s, pulse_train(time_s, 0.25e-9, 0.5), reference, VDD / 2, (T, 5 * T)) == \
        pytest.approx(50e-12, abs=0.05e-12)
    # a wave just ahead of the reference is a period late, not early
    assert mismatch.mean_delay(time_s, pulse_train(time_s, 0.15e-9, 0.5), reference, VDD / 2, (T, 5 * T)) == \
        pytest.approx(T - 50e-12, abs=0.05e-12)


def test_edge_shift_needs_reference_edges():
    time_s = np.linspace(0, 10 * T, 20001)
    wave = pulse_train(time_s, 0.6e-9, 0.5)
    with pytest.raises(SimulationFailed):
        mismatch.edge_shift(time_s, wave, np.zeros_like(time_s), VDD / 2, (T, 4 * T), (6 * T, 9 * T))


# band probe verdict

@pytest.mark.parametrize("delays, taken", [
    ([0.80 * T], None),                          # one edge says nothing of the drift
    ([0.80 * T, 0.80 * T], None),                # nor do the first two, which pass before the drift starts
    ([0.80 * T, 0.80 * T, 0.81 * T], 0.81 * T),  # far from both limits
    ([0.98 * T, 0.99 * T, 0.995 * T], None),     # drifting toward T
    ([0.99 * T, 0.99 * T + 0.5e-12, 0.99 * T + 0.8e-12], 0.99 * T + 0.8e-12),   # settled, however close
    ([1.27 * T, 1.28 * T, 1.285 * T], None),     # drifting toward 1.3 T
    ([1.15 * T, 1.15 * T, 1.15 * T + 5e-12], 1.15 * T + 5e-12),
])
def test_band_verdict(delays, taken):
    found = mismatch.band_verdict(delays, T)
    assert found == (None if taken is None else pytest.approx(taken, abs=1e-15))


def test_band_verdict_takes_a_missing_edge_as_slow():
    assert np.isnan(mismatch.band_verdict([0.9 * T, np.nan], T))
    assert np.isnan(mismatch.band_verdict([np.nan], T))
    assert mismatch.band_verdict([], T) is None


@pytest.mark.parametrize("delays", [[0.70, 0.70, 0.75], [0.98, 0.99, 0.995, 0.9952, 0.9953], [1.10, 1.10, 1.101],
                                    [1.45, 1.45, 1.46]])
def test_band_verdict_agrees_with_the_settled_pick(delays):
    """Where the verdict is given early, pick_band on it agrees with pick_band on the settled delay."""
    settled = delays[-1] * T
    taken = mismatch.band_verdict([d * T for d in delays], T)
    assert taken is not None
    for before in ([], [0.5 * T]):
        assert lockpoint.pick_band(before + [taken], T) == lockpoint.pick_band(before + [settled], T)


# lock guess

def test_lock_guess_known_answer():
    slope = -1.5
    assert mismatch.lock_guess(0.6, T * np.exp(slope * 0.05), T, slope) == pytest.approx(0.55, abs=1e-9)
    assert mismatch.lock_guess(0.6, T, T, slope) == pytest.approx(0.6)


@pytest.mark.parametrize("delay, slope", [(np.nan, -1.5), (0.0, -1.5), (T, 1.5)])
def test_lock_guess_rejects(delay, slope):
    with pytest.raises(ValueError):
        mismatch.lock_guess(0.6, delay, T, slope)


# comparator timing

def test_next_edge_from_the_last_seen():
    edges = np.array([0.3e-9, 0.3e-9 + T])
    assert mismatch.next_edge(edges, 2 * T, T) == pytest.approx(0.3e-9 + 2 * T)
    assert mismatch.next_edge(edges, 0.3e-9 + 2 * T, T) == pytest.approx(0.3e-9 + 2 * T)
    assert mismatch.next_edge(edges, 0.0, T) == pytest.approx(0.3e-9 + T)
    with pytest.raises(SimulationFailed):
        mismatch.next_edge([], 0.0, T)


def test_window_plan_waits_for_reset_and_trim():
    rises = np.array([1.0e-9, 1.0e-9 + T])
    # reset long enough at 4.0 ns: the release must lead a rise by 0.5 ns, so 6.0 ns opens
    assert mismatch.window_plan(rises, 4.0e-9, 0.0, T, 0.5e-9) == (pytest.approx(5.5e-9), pytest.approx(6.0e-9))
    assert mismatch.window_plan(rises, 3.0e-9, 0.0, T, 0.5e-9) == (pytest.approx(3.0e-9), pytest.approx(3.5e-9))
    # a trim that settles at 6.5 ns pushes the window a period on
    assert mismatch.window_plan(rises, 3.0e-9, 6.5e-9, T, 0.5e-9)[1] == pytest.approx(8.5e-9)


# trim settling within a recorded setting

def midpoint_nodes(time_s, errors_at):
    """Falling na, nm and nb with the midpoint error errors_at(t) at each cycle."""
    fall = 0.4e-9 + T / 2
    early = VDD - pulse_train(time_s, fall, 0.5)
    late = VDD - pulse_train(time_s, fall + T / 8, 0.5)
    shift = np.array([errors_at(t) for t in time_s])
    middle = VDD - pulse_train(time_s - shift, fall + T / 16, 0.5)
    return np.column_stack([early, middle, late])


def test_settle_spread_known_answer():
    time_s = np.linspace(0, 10 * T, 200001)
    # the midpoint error is 2 ps until 6 T and 3 ps after
    nodes = midpoint_nodes(time_s, lambda t: 2e-12 if t < 6 * T else 3e-12)
    spans = {1: [4 * T, 8.5 * T]}
    assert mismatch.settle_spread(time_s, nodes, VDD / 2, spans, T, 3) == pytest.approx(1e-12, abs=0.05e-12)
    assert mismatch.settle_spread(time_s, nodes, VDD / 2, spans, T, 2) == pytest.approx(0.0, abs=0.05e-12)
    with pytest.raises(SimulationFailed):
        mismatch.settle_spread(time_s, nodes, VDD / 2, spans, T, 5)


# untrimmed taps for the mux part

def test_steady_phases_on_the_clock_grid():
    time_s = np.linspace(0, 8 * T, 16001)
    steps = np.full(31, T / 32)
    waves, rises = line_waves(time_s, steps, 0.48)
    phases, edges, moving = mismatch.steady_phases(time_s, waves, VDD / 2, 7.3 * T, T)
    assert len(phases) == 32
    assert phases[0][0][0] == 0 and phases[0][0][-1] == pytest.approx(T)
    assert edges[:, 0] == pytest.approx(np.mod(rises, T), abs=0.05e-12)
    assert mismatch.mux.duty_of(edges[:, 0], edges[:, 1], T) == pytest.approx(np.full(32, 48.0), abs=0.01)
    assert moving < 0.05e-12


def test_steady_phases_needs_three_periods():
    time_s = np.linspace(0, 8 * T, 16001)
    waves, _ = line_waves(time_s, np.full(31, T / 32))
    with pytest.raises(SimulationFailed):
        mismatch.steady_phases(time_s, waves, VDD / 2, 2.5 * T, T)


def test_sel_settling_sees_a_drift_of_phase_five():
    time_s = np.linspace(0, 10 * T, 200001)
    drift = np.clip(time_s / (6 * T), 0, 1) * 4e-12
    phases = np.column_stack([pulse_train(time_s, 0.5e-9, 0.5), pulse_train(time_s - drift, 0.58e-9, 0.5),
                              pulse_train(time_s, 0.66e-9, 0.5)])
    moved = mismatch.sel_settling(time_s, phases, VDD / 2, (3 * T, 6 * T), (6.5 * T, 9.5 * T))
    assert moved == pytest.approx(4e-12 - np.mean([4, 5]) / 6 * 4e-12, abs=0.2e-12)


# options

def test_options_duty():
    assert mismatch.options(["--duty", "0.47"]).duty == 0.47
    assert mismatch.options([]).duty == 0.5
    with pytest.raises(SystemExit):
        mismatch.options(["--duty", "47"])


def test_band_verdict_takes_a_lone_delay_against_a_known_drift():
    assert mismatch.band_verdict([0.80 * T], T, drift_s=2e-12) == pytest.approx(0.80 * T)
    assert mismatch.band_verdict([0.995 * T], T, drift_s=2e-12) is None
    assert mismatch.band_verdict([0.80 * T], T, drift_s=200e-12) is None


# settled delay

def test_settled_estimate_on_a_tt_lock_probe():
    """Delays after the operating point at tt sample 2, settling at 2502.3 ps."""
    delays = np.array([2474.44, 2475.1, 2488.71, 2495.47, 2498.93, 2500.64, 2501.44]) * 1e-12
    assert mismatch.settled_estimate(delays[:4]) is None
    assert mismatch.settled_estimate(delays[:5]) == pytest.approx(2502.33e-12, abs=0.3e-12)
    assert mismatch.settled_estimate(delays) == pytest.approx(2502.33e-12, abs=0.3e-12)


def test_settled_estimate_waits_on_a_turn():
    assert mismatch.settled_estimate(np.array([2480, 2481, 2490, 2493, 2491]) * 1e-12) is None
    assert mismatch.settled_estimate(np.array([2480, 2481, 2490, 2490.5, 2490.3]) * 1e-12) == pytest.approx(2490.3e-12)
    assert mismatch.settled_estimate(np.array([2474.4, 2475.1]) * 1e-12) is None


# lock search on a stand-in line

class FakeLine(mismatch.MismatchSession):
    """The lock search's own steps on a line whose settled delay is known, with no simulator."""

    def __init__(self, delay_at, band_step_s, step_s=20e-12):
        self.vdd, self.period_s, self.step_s, self.band_step_s = VDD, T, step_s, band_step_s
        self.delay_at, self.probes, self.band, self.vctrl, self.tried = delay_at, {}, 0, VDD / 2, []

    def set_band(self, band):
        self.band = band

    def set_vctrl(self, vctrl):
        self.vctrl = vctrl

    def lock_delay(self):
        self.tried.append(self.vctrl)
        return self.delay_at(self.vctrl)


def log_line(v):
    """ln D falling 1.6 per volt, locking at 0.53 V."""
    return T * np.exp(-1.6 * (v - 0.53))


def test_lock_on_a_line_off_the_guessed_slope():
    line = FakeLine(log_line, 20e-12)
    line.probes[(2, 0.6)] = log_line(0.6)
    vctrl, delay, probes = line.lock(2, (-1.4, -1.4))
    assert abs(delay - T) < lockpoint.LOCK_TOLERANCE_S
    assert vctrl == pytest.approx(0.53, abs=1e-3)
    assert probes == len(line.tried) <= 3


def test_lock_takes_a_coarse_band_probe_only_as_a_seed():
    """A band probe 12 ps fast at its coarser step must not enter the secant."""
    line = FakeLine(log_line, 50e-12)
    line.probes[(2, 0.6)] = log_line(0.6) - 12e-12
    vctrl, delay, _ = line.lock(2, (-1.4, -1.4))
    assert abs(delay - T) < lockpoint.LOCK_TOLERANCE_S
    assert 0.6 not in line.tried


def test_lock_gives_up_on_a_line_that_never_reaches_a_period():
    line = FakeLine(lambda v: 0.8 * T, 20e-12)
    line.probes[(0, 0.6)] = 0.8 * T
    with pytest.raises((SimulationFailed, ValueError)):
        line.lock(0, (-1.4, -1.4))


def test_lock_in_two_probes_with_the_slope_at_the_lock():
    """A curved ln D, 1.65 per volt on average from the preset and 2.2 at the lock, as at ff."""
    def curved(v):
        return T * np.exp(-2.2 * (v - 0.487) + 2.0 * (v - 0.487) ** 2)
    line = FakeLine(curved, 20e-12)
    line.probes[(3, 0.6)] = curved(0.6)
    _, delay, probes = line.lock(3, (-1.65, -2.2))
    assert abs(delay - T) < lockpoint.LOCK_TOLERANCE_S
    assert probes <= 2


# recorded sense outputs and their replay

def sense_waves(time_s, rises_s, duty=0.64):
    return np.column_stack([pulse_train(time_s, rise, duty) for rise in rises_s])


def test_quiet_phase_lies_between_the_falls_and_the_rises():
    time_s = np.linspace(0, 6 * T, 60001)
    rises = [0.5e-9, 0.66e-9, 0.8e-9]
    waves = sense_waves(time_s, rises)
    seam = mismatch.quiet_phase(time_s, waves, VDD / 2, (T, 5 * T), T)
    # high for 0.64 T, so the widest gap runs from the last rise to the first fall
    first_fall = rises[0] + 0.64 * T
    assert seam == pytest.approx((rises[2] + first_fall) / 2, abs=1e-12)
    with pytest.raises(SimulationFailed):
        mismatch.quiet_phase(time_s, np.zeros_like(waves), VDD / 2, (T, 5 * T), T)


def test_recorded_start_on_the_seam_grid():
    assert mismatch.recorded_start((4.0e-9, 13.0e-9), 0.3e-9, T, 1) == pytest.approx(0.3e-9 + 4 * T)
    assert mismatch.recorded_start((4.0e-9, 13.0e-9), 0.3e-9, T, 3) == pytest.approx(0.3e-9 + 2 * T)
    with pytest.raises(SimulationFailed):
        mismatch.recorded_start((4.0e-9, 9.0e-9), 0.3e-9, T, 2)


def recorded(rises_s, start_s=0.3e-9):
    """Two periods of sense outputs rising at rises_s, recorded as the bench records them."""
    time_s = np.linspace(0, 8 * T, 16001)
    waves = sense_waves(time_s, rises_s)
    return mismatch.sense_periods(time_s, waves, start_s + 4 * T, T)


def test_cycle_start_waits_for_the_trim():
    assert mismatch.cycle_start((10e-9, 30e-9), T) == pytest.approx(22.5e-9)
    assert mismatch.cycle_start((10e-9, 15.75e-9), T) == pytest.approx(10e-9)


def test_sense_periods_mean_of_cycles():
    time_s = np.linspace(0, 6 * T, 6001)
    drift = np.clip(time_s / (4 * T), 0, 1) * 2e-12
    waves = np.column_stack([pulse_train(time_s - drift, 0.5e-9, 0.64)])
    (one_t, one_v), = mismatch.sense_periods(time_s, waves, 2 * T, T, 1)
    (two_t, two_v), = mismatch.sense_periods(time_s, waves, 2 * T, T, 2)
    assert one_t[0] == 0 and one_t[-1] == pytest.approx(T) and two_t[-1] == pytest.approx(T)
    rise = lambda t, v: mismatch.rising_edges(t, v, VDD / 2)[0]
    # the edges drift by 1.1 ps at 2.2 T and 1.6 ps at 3.2 T, and two periods average them
    assert rise(one_t, one_v) - 0.5e-9 == pytest.approx(1.1e-12, abs=0.05e-12)
    assert rise(two_t, two_v) - 0.5e-9 == pytest.approx(1.35e-12, abs=0.05e-12)


def test_table_midpoint_known_answer():
    a, b = 0.5e-9, 0.8e-9
    tables = recorded([a, (a + b) / 2 + 3e-12, b])
    assert mismatch.table_midpoint(tables, VDD / 2, T) == pytest.approx(3e-12, abs=0.02e-12)
    # a seam inside the edges moves nothing either
    tables = recorded([a, (a + b) / 2 - 2e-12, b], start_s=0.6e-9)
    assert mismatch.table_midpoint(tables, VDD / 2, T) == pytest.approx(-2e-12, abs=0.02e-12)


def test_check_recording():
    tables = {0: recorded([0.5e-9, 0.65e-9, 0.8e-9])}
    mismatch.check_recording(tables, VDD, T)
    with pytest.raises(SimulationFailed):
        mismatch.check_recording({0: tables[0][:2]}, VDD, T)
    # a seam through an edge jumps
    with pytest.raises(SimulationFailed):
        mismatch.check_recording({0: recorded([0.5e-9, 0.65e-9, 0.8e-9], start_s=0.66e-9)}, VDD, T)
    short = [(t[:-1], v[:-1]) for t, v in tables[0]]
    with pytest.raises(SimulationFailed):
        mismatch.check_recording({0: short}, VDD, T)


def pwl_points(text):
    """Time and voltage pairs of one source that pwl_source wrote."""
    body = text.split("),", 1)[1].replace("\n+", " ").rstrip(")\n ")
    values = np.array([float(word) for word in body.replace(",", " ").split()])
    return values[0::2], values[1::2]


def test_pwl_source_round_trip():
    time_s = np.linspace(0, T, 41)
    volts = VDD * (time_s > T / 3)
    text = mismatch.pwl_source("sense_a_p0", "sense_a_p0", time_s, volts, T)
    assert text.startswith("bsense_a_p0 sense_a_p0 0 v = pwl(time - 2.5e-09 * floor(time / 2.5e-09),")
    points = pwl_points(text)
    assert points[0] == pytest.approx(time_s, abs=1e-18)
    assert points[1] == pytest.approx(volts)


def test_replay_body_gates_one_setting():
    tables = {setting: recorded([0.5e-9, 0.65e-9 + setting * 5e-12, 0.8e-9]) for setting in trim_search.SETTINGS}
    body = mismatch.replay_body(VDD, tables, T, 0)
    assert "vgate_p0 gate_p0 0 1" in body and "vgate_m1 gate_m1 0 0" in body
    assert body.count("vgate_") == 7 and body.count(" = pwl(") == 21
    summed = [line for line in body.splitlines() if line.startswith("bsense_m ")]
    assert summed == ["bsense_m sense_m 0 v = " + " + ".join(
        f"v(gate_{mismatch.setting_name(s)}) * v(sense_m_{mismatch.setting_name(s)})" for s in trim_search.SETTINGS)]
    assert f"xspc {' '.join(lockpoint.SENSE_PINS)} spc_swap spc_rst spc_strobe spc_out 0 vdd 0 spc" in body


@pytest.mark.parametrize("level, reading", [(0.02, 0), (1.19, 1)])
def test_spc_reading(level, reading):
    assert mismatch.spc_reading(level, VDD) == reading


def test_spc_reading_between_the_rails():
    with pytest.raises(SimulationFailed):
        mismatch.spc_reading(0.6, VDD)


def test_process_seconds_of_this_process():
    assert mismatch.process_seconds(os.getpid()) >= 0
