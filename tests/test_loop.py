import numpy as np
import pytest

from whitap import loop

T = loop.PERIOD_S
VDD = 1.2


def square(time_s, delay_s, period_s=T, edge_s=50e-12):
    """A trapezoid clock of 50% duty, rising through vdd/2 at delay + k period."""
    phase = np.mod(time_s - delay_s + edge_s / 2, period_s)
    rise = np.clip(phase / edge_s, 0, 1)
    fall = np.clip((phase - period_s / 2) / edge_s, 0, 1)
    return VDD * (rise - fall)


def delayed_line(time_s, delays_s, first_s=0.0):
    """Phase 32 of each cycle k rises delays_s[k] after phase 0 of that cycle, which rises at first_s + k T."""
    wave = np.zeros_like(time_s)
    edge_s = 50e-12
    for k, delay in enumerate(delays_s):
        start = first_s + k * T + delay
        wave += VDD * (np.clip((time_s - start + edge_s / 2) / edge_s, 0, 1)
                       - np.clip((time_s - start - T / 2 + edge_s / 2) / edge_s, 0, 1))
    return wave


# edge times

def test_rising_edges_exact_on_a_ramp():
    time_s = np.linspace(0, 10e-9, 20001)
    edges = loop.rising_edges(time_s, square(time_s, 0.3e-9), VDD / 2)
    assert edges == pytest.approx(0.3e-9 + T * np.arange(4), abs=1e-14)


def test_rising_edges_ignore_falling_edges():
    time_s = np.linspace(0, 5e-9, 10001)
    falling_only = VDD - square(time_s, 0.3e-9)
    edges = loop.rising_edges(time_s, falling_only, VDD / 2)
    assert edges == pytest.approx(0.3e-9 + T / 2 + T * np.arange(2), abs=1e-14)


def test_line_delays_pair_by_count():
    time_s = np.linspace(0, 20e-9, 40001)
    stop = delayed_line(time_s, np.full(7, 3.3e-9), first_s=0.1e-9)
    start, delays = loop.line_delays(time_s, square(time_s, 0.1e-9), stop, VDD / 2)
    assert delays[:6] == pytest.approx(3.3e-9, abs=1e-14)


def test_line_delays_need_two_edges():
    time_s = np.linspace(0, 1e-9, 101)
    with pytest.raises(loop.SimulationFailed):
        loop.line_delays(time_s, np.zeros_like(time_s), np.zeros_like(time_s), VDD / 2)


# phase error and lock

FIRST_S = 0.2e-9


def loop_waves(errors_s, cycles):
    time_s = np.linspace(0, cycles * T, cycles * 2000 + 1)
    waves = np.zeros((time_s.size, 37))
    waves[:, 3] = square(time_s, FIRST_S)
    waves[:, 35] = delayed_line(time_s, T + np.asarray(errors_s), FIRST_S)
    return time_s, waves


def test_phase_errors_sign_and_size():
    errors = np.full(40, 30e-12)
    errors[:10] = -200e-12
    time_s, waves = loop_waves(errors, 42)
    _, measured = loop.phase_errors(time_s, waves, VDD)
    assert measured[:10] == pytest.approx(-200e-12, abs=1e-14)
    assert measured[10:39] == pytest.approx(30e-12, abs=1e-14)


def compares(errors_s, first_s=loop.RELEASE_S + 2 * T):
    """Compare times one period apart from the first pumped compare, with their errors."""
    errors = np.asarray(errors_s, dtype=float)
    return first_s + T * np.arange(errors.size), errors


def test_lock_figures_on_a_known_decay():
    cycles = 120
    errors = 600e-12 * 0.9 ** np.arange(cycles)
    edge_s, error_s = compares(errors)
    figures = loop.lock_figures(edge_s, error_s, edge_s[-1])
    # 600 ps x 0.9^k stays within 10 ps of its final mean (near 0) from k = 39
    assert figures["lock_ns"] == pytest.approx((edge_s[39] - loop.RELEASE_S) * 1e9, abs=1e-6)
    assert figures["spe_ps"] < 0.1
    assert figures["start_error_ps"] == pytest.approx(600, rel=1e-9)
    assert figures["held_ns"] >= 50


def test_lock_figures_from_the_waves():
    cycles = 120
    errors = 600e-12 * 0.9 ** np.arange(cycles)
    time_s, waves = loop_waves(errors, cycles + 2)
    edge_s, error_s = loop.phase_errors(time_s, waves, VDD)
    figures = loop.lock_figures(edge_s, error_s, time_s[-1])
    first = int(np.flatnonzero(edge_s > loop.RELEASE_S + T)[0])
    assert figures["start_error_ps"] == pytest.approx(600 * 0.9 ** first, rel=1e-6)


def test_lock_figures_keep_the_sign_out_of_spe():
    for offset in (25e-12, -25e-12):
        edge_s, error_s = compares(np.full(60, offset))
        figures = loop.lock_figures(edge_s, error_s, edge_s[-1])
        assert figures["spe_ps"] == pytest.approx(25, abs=1e-9)
        assert figures["final_error_ps"] == pytest.approx(offset * 1e12, abs=1e-9)


def test_lock_figures_flag_an_unsettled_run():
    # a slope of 0.1 ps/ns, twice the limit: the lock band is entered where the ramp comes within
    # 10 ps of the last 20 compares' mean, yet the run never settles
    edge_s, error_s = compares(np.zeros(80))
    error_s = 1e-4 * (edge_s - edge_s[0])
    figures = loop.lock_figures(edge_s, error_s, edge_s[-1])
    assert figures["settled"] == 0 and figures["settled_ns"] == 0
    final = error_s[-20:].mean()
    entered = edge_s[np.flatnonzero(np.abs(error_s - final) > 10e-12)[-1] + 1]
    assert figures["lock_ns"] == pytest.approx((entered - loop.RELEASE_S) * 1e9)
    assert figures["held_ns"] == pytest.approx((edge_s[-1] - entered) * 1e9)
    assert figures["drift_ps_per_ns"] == pytest.approx(0.1, rel=1e-6)
    assert figures["wander_ps"] == pytest.approx(0.1 * 19 * 2.5, rel=1e-6)
    assert figures["spe_ps"] > 0


def test_lock_figures_wander_and_drift_signs():
    edge_s, error_s = compares(np.zeros(60))
    falling = -2e-5 * (edge_s - edge_s[0])
    figures = loop.lock_figures(edge_s, falling, edge_s[-1])
    assert figures["drift_ps_per_ns"] == pytest.approx(-0.02, rel=1e-6)
    assert figures["wander_ps"] == pytest.approx(0.02 * 19 * 2.5, rel=1e-6)


def test_tap_skew_sign():
    time_s = np.linspace(0, 60 * T, 60 * 2000 + 1)
    waves = np.zeros((time_s.size, 37))
    waves[:, 3] = square(time_s, 0.0)
    waves[:, 35] = square(time_s, 0.0)
    waves[:, 1] = square(time_s, 100e-12)
    waves[:, 2] = square(time_s, 112e-12)
    assert loop.tap_skew(time_s, waves, VDD, 30 * T) == pytest.approx(12e-12, abs=1e-14)
    waves[:, 1], waves[:, 2] = waves[:, 2].copy(), waves[:, 1].copy()
    assert loop.tap_skew(time_s, waves, VDD, 30 * T) == pytest.approx(-12e-12, abs=1e-14)


# settle test

def settled_exponential(cycles=120, start_s=375e-12, tau_s=26e-9, final_s=-6e-12):
    edge_s, _ = compares(np.zeros(cycles))
    return edge_s, final_s + start_s * np.exp(-(edge_s - edge_s[0]) / tau_s)


def test_settled_exponential_passes():
    edge_s, error_s = settled_exponential()
    done = loop.done_s(edge_s, error_s)
    assert np.isfinite(done)
    # the slope of 375 ps e^(-t/26 ns) falls under 0.05 ps/ns near t = 147 ns
    assert 150e-9 < done - edge_s[0] < 200e-9
    assert loop.held_s(edge_s, error_s, edge_s[-1]) > 100e-9


def test_exponential_not_yet_settled_fails():
    edge_s, error_s = settled_exponential(cycles=60)
    assert loop.done_s(edge_s, error_s) == np.inf
    assert loop.held_s(edge_s, error_s, edge_s[-1]) == 0


@pytest.mark.parametrize("slope, settles", [(0.04, True), (-0.04, True), (0.06, False), (-0.06, False),
                                            (0.1, False)])
def test_ramp_against_the_drift_limit(slope, settles):
    edge_s, _ = compares(np.zeros(60))
    error_s = 3e-12 + slope * 1e-3 * (edge_s - edge_s[0])
    assert np.isfinite(loop.done_s(edge_s, error_s)) == settles


def test_held_counts_from_the_start_of_the_settled_stretch():
    # a step of 30 ps at compare 40, then flat: the windows ending at 59 and later pass
    errors = np.where(np.arange(100) < 40, 30e-12, 0.0)
    edge_s, error_s = compares(errors)
    assert loop.settled_from(edge_s, error_s) == 40
    assert loop.held_s(edge_s, error_s, edge_s[-1] + 1e-9) == pytest.approx(edge_s[-1] - edge_s[40] + 1e-9)
    figures = loop.lock_figures(edge_s, error_s, edge_s[-1] + 1e-9)
    assert figures["settled_ns"] == pytest.approx((edge_s[-1] - edge_s[40] + 1e-9) * 1e9)
    assert figures["held_ns"] == pytest.approx((edge_s[-1] - edge_s[40] + 1e-9) * 1e9)
    assert figures["settled"] == 1
    assert figures["lock_ns"] == pytest.approx((edge_s[40] - loop.RELEASE_S) * 1e9)


def sine_wander(period_s, phase, cycles=140, peak_to_peak_s=10e-12):
    edge_s, _ = compares(np.zeros(cycles))
    return edge_s, 2e-12 + peak_to_peak_s / 2 * np.sin(2 * np.pi * edge_s / period_s + phase)


PHASES = np.linspace(0, 2 * np.pi, 24, endpoint=False)


@pytest.mark.parametrize("period_ns", [50, 75, 100, 125, 150, 165])
def test_sine_wander_never_settles(period_ns):
    # 140 compares (350 ns) from each of 24 phases: the bench never stops on such a run
    for phase in PHASES:
        edge_s, error_s = sine_wander(period_ns * 1e-9, phase)
        assert loop.done_s(edge_s, error_s) == np.inf, f"{period_ns} ns wander settles from phase {phase:.2f}"


@pytest.mark.xfail(strict=True, reason="a 20-cycle window sees a wander slower than about 170 ns as flat near "
                                       "its turning points; rejecting it takes about 100 ns of settled run")
@pytest.mark.parametrize("period_ns", [200, 300])
def test_slow_sine_wander_never_settles(period_ns):
    for phase in PHASES:
        edge_s, error_s = sine_wander(period_ns * 1e-9, phase)
        assert loop.done_s(edge_s, error_s) == np.inf


def test_period_two_alternation_settles():
    # A steady 5 ps alternation on a settled mean counts as settled: it is not drift, and
    # wander_ps shows it against its own target.
    errors = 4e-12 + np.where(np.arange(80) % 2, 2.5e-12, -2.5e-12)
    edge_s, error_s = compares(errors)
    figures = loop.lock_figures(edge_s, error_s, edge_s[-1])
    assert figures["held_ns"] > 50
    assert figures["wander_ps"] == pytest.approx(5, abs=1e-9)
    assert figures["spe_ps"] == pytest.approx(4, abs=1e-9)


def test_bow_sees_a_curve_but_not_a_line():
    edge_s, _ = compares(np.zeros(20))
    line = 1e-12 + 1e-5 * (edge_s - edge_s[0])
    assert loop.bow_s(edge_s, line) < 1e-18
    middle = edge_s - edge_s[10]
    curve = 3e-12 * (middle / middle.max()) ** 2
    assert 1.2e-12 < loop.bow_s(edge_s, curve) < 2.2e-12
    assert loop.bow_s(edge_s, -curve) == pytest.approx(loop.bow_s(edge_s, curve))


def test_window_needs_its_length():
    edge_s, error_s = compares(np.zeros(19))
    with pytest.raises(ValueError):
        loop.window_settled(edge_s, error_s)


# static error by parts

def pulse(time_s, rise_s, width_s, edge_s=20e-12):
    """Pulses of width_s at vdd/2 rising at rise_s + k T."""
    phase = np.mod(time_s - rise_s + edge_s / 2, T)
    return VDD * (np.clip(phase / edge_s, 0, 1) - np.clip((phase - width_s) / edge_s, 0, 1))


def parts_waves(skew_s=3e-12, pin_error_s=8e-12, up_s=500e-12, dn_s=495e-12, vctrl_slope=0.0, cycles=40):
    """Line error pin_error_s - skew_s, phase 32's PFD path skew_s longer than phase 0's."""
    time_s = np.linspace(0, cycles * T, cycles * 4000 + 1)
    waves = np.zeros((time_s.size, loop.COLUMNS))
    line_error = pin_error_s - skew_s
    waves[:, loop.PH0] = square(time_s, 0.3e-9)
    waves[:, loop.PH0 + 32] = square(time_s, 0.3e-9 + line_error)
    waves[:, loop.P0A] = square(time_s, 0.4e-9)
    waves[:, loop.P32A] = square(time_s, 0.4e-9 + line_error + skew_s)
    waves[:, loop.UP] = pulse(time_s, 0.5e-9, up_s)
    waves[:, loop.DN] = pulse(time_s, 0.5e-9, dn_s)
    waves[:, loop.VCTRL] = 0.5 + vctrl_slope * time_s
    return time_s, waves, line_error


@pytest.mark.parametrize("skew, pin, up, dn", [(3e-12, 8e-12, 500e-12, 495e-12), (-3e-12, -8e-12, 495e-12, 500e-12)])
def test_static_parts_add_up(skew, pin, up, dn):
    time_s, waves, line_error = parts_waves(skew, pin, up, dn)
    errors = np.full(20, line_error)
    parts = loop.static_parts(time_s, waves, VDD, 20 * T, errors, 1.7e-12, 30e-6)
    assert parts["spe_tap_skew_ps"] == pytest.approx(-skew * 1e12, abs=0.01)
    assert parts["pfd_pin_error_ps"] == pytest.approx(pin * 1e12, abs=0.01)
    assert parts["spe_pfd_ps"] == pytest.approx((pin - (up - dn)) * 1e12, abs=0.01)
    assert parts["spe_pump_ps"] == pytest.approx((up - dn) * 1e12, abs=0.01)
    assert parts["spe_filter_ps"] == pytest.approx(0, abs=1e-6)
    assert parts["spe_rest_ps"] == pytest.approx(0, abs=0.02)
    assert parts["up_width_ps"] == pytest.approx(up * 1e12, abs=0.01)


def test_static_parts_book_the_filter_charge():
    # vctrl rising 1 mV/us on 1.7 pF with 30 uA: 1.7e-12 * 1e3 * 2.5e-9 / 30e-6 = 0.142 ps a cycle
    time_s, waves, line_error = parts_waves(vctrl_slope=1e3)
    parts = loop.static_parts(time_s, waves, VDD, 20 * T, np.full(20, line_error), 1.7e-12, 30e-6)
    assert parts["spe_filter_ps"] == pytest.approx(1.7e-12 * 1e3 * T / 30e-6 * 1e12, rel=1e-3)
    assert parts["spe_pump_ps"] == pytest.approx(5 - parts["spe_filter_ps"], abs=0.01)
    assert parts["spe_rest_ps"] == pytest.approx(0, abs=0.02)


def test_static_parts_fail_without_pulses():
    time_s, waves, line_error = parts_waves()
    waves[:, loop.DN] = 0
    with pytest.raises(loop.SimulationFailed):
        loop.static_parts(time_s, waves, VDD, 20 * T, np.full(20, line_error), 1.7e-12, 30e-6)


# output steps

def phase_waves(static_s=0.0, moved=None, cycles=30, first=loop.PH0, invert=False):
    """Phases 0 to 31 spread evenly over T + static_s, as the line gives them, or their inverted taps."""
    time_s = np.linspace(0, cycles * T, cycles * 4000 + 1)
    waves = np.zeros((time_s.size, loop.COLUMNS))
    step = (T + static_s) / 32
    for k in range(32):
        shift = (moved or {}).get(k, 0.0)
        wave = square(time_s, 0.3e-9 + k * step + shift)
        waves[:, first + k] = VDD - wave if invert else wave
    return time_s, waves


def test_output_steps_flat_line():
    time_s, waves = phase_waves()
    steps = loop.output_steps(time_s, waves, VDD, 10 * T)
    assert steps.dnl_lsb < 1e-3 and steps.inl_lsb < 1e-3
    assert steps.lsb_s == pytest.approx(T / 32)


@pytest.mark.parametrize("static", [25e-12, -25e-12])
def test_output_steps_carry_the_static_error_in_the_wrap(static):
    time_s, waves = phase_waves(static)
    steps = loop.output_steps(time_s, waves, VDD, 10 * T)
    # each inner step is (T + e) / 32 and the wrap step T - 31 (T + e) / 32, in LSB of T / 32
    lsb = T / 32
    assert steps.dnl[:31] == pytest.approx([static / 32 / lsb] * 31, abs=1e-3)
    assert steps.dnl[31] == pytest.approx(-31 * static / 32 / lsb, abs=1e-3)
    assert steps.dnl_worst == pytest.approx(-31 * static / 32 / lsb, abs=1e-3)


def test_output_steps_see_one_moved_phase():
    time_s, waves = phase_waves(moved={12: 10e-12})
    steps = loop.output_steps(time_s, waves, VDD, 10 * T)
    assert steps.dnl[11] == pytest.approx(0.128, abs=1e-3)
    assert steps.dnl[12] == pytest.approx(-0.128, abs=1e-3)
    assert steps.inl_worst == pytest.approx(0.128, abs=1e-3)


def test_output_steps_on_inverted_taps():
    time_s, waves = phase_waves(moved={5: -10e-12}, first=loop.TAP0, invert=True)
    steps = loop.output_steps(time_s, waves, VDD, 10 * T, loop.TAP0, loop.falling_edges)
    assert steps.dnl[4] == pytest.approx(-0.128, abs=1e-3)
    assert steps.inl_worst == pytest.approx(-0.128, abs=1e-3)


def test_output_steps_fail_on_a_stopped_phase():
    time_s, waves = phase_waves()
    waves[:, loop.PH0 + 7] = VDD
    with pytest.raises(loop.SimulationFailed):
        loop.output_steps(time_s, waves, VDD, 10 * T)


# power-down current

def test_power_down_current_settled():
    time_s = np.linspace(0, 200e-9, 2001)
    current = np.full_like(time_s, -3.2e-6)
    value, steady = loop.power_down_current(time_s, current)
    assert value == pytest.approx(3.2e-6, rel=1e-9)
    assert steady


def test_power_down_current_still_moving():
    time_s = np.linspace(0, 200e-9, 2001)
    current = -3e-6 - 300e-6 * np.exp(-time_s / 40e-9)
    value, steady = loop.power_down_current(time_s, current)
    assert value > 3e-6
    assert not steady


def test_power_down_current_needs_samples():
    with pytest.raises(loop.SimulationFailed):
        loop.power_down_current(np.array([0.0, 1e-9]), np.array([0.0, 0.0]))


# duty of the phase nodes

def duty_wave(time_s, duty, delay_s=0.0):
    phase = np.mod(time_s - delay_s, T)
    return VDD * ((phase >= 10e-12) & (phase < 10e-12 + duty * T)).astype(float)


def test_duty_range_finds_both_ends():
    time_s = np.linspace(0, 30 * T, 30 * 1000 + 1)
    waves = np.zeros((time_s.size, 37))
    for k in range(33):
        waves[:, 3 + k] = duty_wave(time_s, 0.5, k * T / 32)
    waves[:, 3 + 7] = duty_wave(time_s, 0.46, 7 * T / 32)
    waves[:, 3 + 30] = duty_wave(time_s, 0.53, 30 * T / 32)
    low, high = loop.duty_range(time_s, waves, VDD)
    assert low == pytest.approx(46, abs=0.1)
    assert high == pytest.approx(53, abs=0.1)
    waves[:, [3 + 7, 3 + 30]] = waves[:, [3 + 30, 3 + 7]]
    assert loop.duty_range(time_s, waves, VDD) == pytest.approx((46, 53), abs=0.1)


def test_duty_range_fails_on_a_stopped_phase():
    time_s = np.linspace(0, 30 * T, 30 * 1000 + 1)
    waves = np.zeros((time_s.size, 37))
    for k in range(33):
        waves[:, 3 + k] = duty_wave(time_s, 0.5, k * T / 32)
    waves[:, 3 + 12] = VDD
    with pytest.raises(loop.SimulationFailed):
        loop.duty_range(time_s, waves, VDD)


# tables

def test_read_table_missing_file(tmp_path):
    with pytest.raises(loop.SimulationFailed):
        loop.read_table(tmp_path / "absent.txt", 2)


def test_read_table_wrong_columns(tmp_path):
    path = tmp_path / "line.txt"
    path.write_text("0 0.1 0 0.2 0 0.3\n1e-9 0.1 1e-9 0.2 1e-9 0.3\n")
    with pytest.raises(loop.SimulationFailed):
        loop.read_table(path, 2)


def test_read_table_garbled(tmp_path):
    path = tmp_path / "line.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.1 1e-9 nonsense\n")
    with pytest.raises(ValueError):
        loop.read_table(path, 2)


def test_read_table_keeps_one_time(tmp_path):
    path = tmp_path / "line.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.3 1e-9 0.4\n")
    time_s, values = loop.read_table(path, 2)
    assert time_s == pytest.approx([0, 1e-9])
    assert values[:, 1] == pytest.approx([0.2, 0.4])


# transistor count

def test_transistor_count_flattens(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* cells
.subckt inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u   ; pull-up
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ; pull-down
.ends inv
.subckt inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends inv
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss
+ inv
XC vss y vss vss sg13_lv_nmos w=1u l=1u
.ends pair
.subckt dll_core a y vdd vss
x1 a m vdd vss pair
x2 m y vdd vss pair
x3 y z vdd vss inv
XR y z vss rppd w=1u l=2u
.ends dll_core
""")
    assert loop.transistor_count([netlist]) == 2 * (2 + 2 + 1) + 2


# withheld figures

def test_unsettled_run_withholds_its_rows():
    edge_s, error_s = compares(np.zeros(80))
    error_s = 1e-4 * (edge_s - edge_s[0])
    shown = loop.withheld(loop.lock_figures(edge_s, error_s, edge_s[-1]))
    assert not set(loop.WITHHELD) & set(shown)
    assert shown["settled"] == 0 and "start_error_ps" in shown and "drift_ps_per_ns" in shown


def test_settled_run_keeps_every_figure():
    edge_s, error_s = settled_exponential()
    figures = loop.lock_figures(edge_s, error_s, edge_s[-1])
    assert figures["settled"] == 1
    assert loop.withheld(figures) == figures
