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


def test_lock_figures_on_a_known_decay():
    cycles = 120
    errors = 600e-12 * 0.9 ** np.arange(cycles)
    time_s, waves = loop_waves(errors, cycles + 2)
    figures, _, _ = loop.lock_figures(time_s, waves, VDD)
    # 600 ps x 0.9^k stays within 10 ps of its final mean (near 0) from k = 39, compared on phase 0 of cycle 40
    locked_at = FIRST_S + 40 * T
    assert figures["lock_ns"] == pytest.approx((locked_at - loop.RELEASE_S) * 1e9, abs=0.01)
    assert figures["spe_ps"] < 0.1
    assert figures["start_error_ps"] == pytest.approx(600 * 0.9 ** 4, rel=1e-6)


def test_lock_figures_keep_the_sign_out_of_spe():
    for offset in (25e-12, -25e-12):
        time_s, waves = loop_waves(np.full(60, offset), 62)
        figures, _, _ = loop.lock_figures(time_s, waves, VDD)
        assert figures["spe_ps"] == pytest.approx(25, abs=1e-3)
        assert figures["final_error_ps"] == pytest.approx(offset * 1e12, abs=1e-3)


def test_lock_figures_never_locked():
    errors = np.where(np.arange(60) % 2, 50e-12, -50e-12)
    time_s, waves = loop_waves(errors, 62)
    figures, _, _ = loop.lock_figures(time_s, waves, VDD)
    assert figures["held_ns"] == 0


def test_tap_skew_sign():
    time_s = np.linspace(0, 60 * T, 60 * 2000 + 1)
    waves = np.zeros((time_s.size, 37))
    waves[:, 3] = square(time_s, 0.0)
    waves[:, 35] = square(time_s, 0.0)
    waves[:, 1] = square(time_s, 100e-12)
    waves[:, 2] = square(time_s, 112e-12)
    assert loop.tap_skew(time_s, waves, VDD) == pytest.approx(12, abs=0.01)
    waves[:, 1], waves[:, 2] = waves[:, 2].copy(), waves[:, 1].copy()
    assert loop.tap_skew(time_s, waves, VDD) == pytest.approx(-12, abs=0.01)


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
