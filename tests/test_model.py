import json
import math
from pathlib import Path

import numpy as np
import pytest

from whitap import model

CASES = Path(__file__).resolve().parent / "cases"
T = 2.5e-9


def linear_parameters(kdl=(-5e-9, -5e-9, -5e-9, -5e-9), icp=20e-6, filter_f=1e-12, shares=(1, 1, 1, 1), **changes):
    """A loop with straight tuning lines through D = T at 0.5 V, equal pump currents and a bias
    pole far above the reference, so beta = icp |kdl| / C exactly at a share of 1."""
    vctrl = [0.3, 0.5, 0.7]
    data = {
        "corner": "tt",
        "source": "written by hand for the model tests",
        "notes": {},
        "vdd_v": 1.2,
        "window_v": [0.35, 0.85],
        "preset_v": 0.6,
        "preset_settle_s": 2e-9,
        "delay_basis": "straight lines for the tests",
        "delay_vctrl_v": [vctrl] * 4,
        "delay_s": [[T + k * (v - 0.5) for v in vctrl] for k in kdl],
        "pump_vctrl_v": [0.35, 0.85],
        "icp_up_a": [[icp * share] * 2 for share in shares],
        "icp_dn_a": [[icp * share] * 2 for share in shares],
        "filter_f": filter_f,
        "overlap_s": 370e-12,
        "bias_pole_hz": 1e15,
        "droop_v_per_s": 0.0,
        "slow_threshold": 1.3,
        "acq_pulse_s": 185e-12,
        "lead_lag_window_s": 60e-12,
        "trim_step_s": 6e-12,
        "midpoint_offset_s": 10e-12,
        "comparator_offset_s": 0.0,
        "stall_v": [0.0, 0.0, 0.0, 0.0],
        "front_share": 0.0,
        "line_white_s2": 0.0,
        "line_flicker_s2": 0.0,
        "bias_white_s2_per_hz": 0.0,
        "bias_flicker_s2": 0.0,
        "pump_white_a2_per_hz": 0.0,
        "pump_flicker_a2": 0.0,
        "rx_jitter_s": 0.0,
        "obuf_jitter_s": 0.0,
    }
    data.update(changes)
    return data


def params(**changes):
    return model.parameters_from_dict(linear_parameters(**changes))


# step response and lock time

def test_step_decays_by_one_minus_beta_each_cycle():
    p = params()
    assert model.beta(p, 0, 0.5) == pytest.approx(0.1, rel=1e-9)
    errors = model.step_response(p, 0, 30, T, start_error_s=300e-12)
    assert errors == pytest.approx(300e-12 * 0.9 ** np.arange(30), abs=1e-16)


def test_idle_cycles_hold_the_start_error():
    errors = model.step_response(params(), 0, 10, T, start_error_s=300e-12, idle_cycles=2)
    assert errors[:3] == pytest.approx([300e-12] * 3, abs=1e-16)
    assert errors[3:] == pytest.approx(300e-12 * 0.9 ** np.arange(1, 8), abs=1e-16)


def test_step_from_the_fast_side_rises_towards_lock():
    errors = model.step_response(params(), 2, 10, T, start_error_s=-200e-12)
    assert errors == pytest.approx(-200e-12 * 0.9 ** np.arange(10), abs=1e-16)


def test_pump_charge_sign_and_overlap():
    p = params(icp_up_a=[[21e-6, 21e-6]] * 4)
    assert model.pump_charge_c(p, 0, 100e-12, 0.5) == pytest.approx(21e-6 * 470e-12 - 20e-6 * 370e-12)
    assert model.pump_charge_c(p, 0, -100e-12, 0.5) == pytest.approx(21e-6 * 370e-12 - 20e-6 * 470e-12)
    assert model.pump_charge_c(p, 0, 0.0, 0.5) == pytest.approx(1e-6 * 370e-12)


def test_mismatch_leaves_a_static_error():
    p = params(icp_up_a=[[21e-6, 21e-6]] * 4)
    errors = model.step_response(p, 0, 300, T, start_error_s=100e-12)
    # the loop settles where the error pulse cancels the net charge at zero error: e = -dI t_on / I
    assert errors[-1] == pytest.approx(-1e-6 * 370e-12 / 21e-6, rel=1e-3)


def test_lock_time_on_a_known_decay():
    errors = 300e-12 * 0.9 ** np.arange(200)
    # 300 ps * 0.9^n falls to 10 ps after n = 33 cycles
    assert model.lock_time_s(errors, T) == pytest.approx(33 * T)
    assert model.lock_time_s(-errors, T) == pytest.approx(33 * T)


def test_lock_time_is_infinite_when_the_end_moves():
    errors = np.zeros(60)
    errors[-1] = 50e-12
    assert model.lock_time_s(errors, T) == math.inf


# bandwidth

def test_sampled_bandwidth_at_beta_0_2():
    assert model.sampled_bandwidth_hz(0.2, T) / 1e6 == pytest.approx(14.27, abs=0.02)
    assert model.sampled_bandwidth_hz(0.1, T) / 1e6 == pytest.approx(6.71, abs=0.02)


def test_numeric_bandwidth_matches_the_closed_form():
    for b in (0.05, 0.1, 0.2, 0.25):
        assert model.loop_bandwidth_hz(b, T) == pytest.approx(model.sampled_bandwidth_hz(b, T), rel=1e-4)
        assert model.loop_bandwidth_hz(b, T, 1e15) == pytest.approx(model.sampled_bandwidth_hz(b, T), rel=1e-4)


def test_bias_pole_peaks_the_loop():
    plain = model.loop_bandwidth_hz(0.2, T)
    lagged = model.loop_bandwidth_hz(0.2, T, 30e6)
    assert lagged > plain * 1.05
    frequency = np.geomspace(1e5, 2e8, 500)
    assert np.max(np.abs(model.closed_loop(0.2, T, 30e6)(frequency))) > 1.0


def test_worst_band_is_found_in_either_order():
    steep_first = params(kdl=(-10e-9, -5e-9, -5e-9, -5e-9))
    steep_last = params(kdl=(-5e-9, -5e-9, -5e-9, -10e-9))
    for p, band in ((steep_first, 0), (steep_last, 3)):
        worst = model.worst_bandwidth(p, [1 / T])
        assert worst["band"] == band
        assert worst["beta"] == pytest.approx(0.2, rel=1e-6)
        assert worst["bandwidth_hz"] == pytest.approx(model.sampled_bandwidth_hz(0.2, T), rel=1e-3)


def test_worst_lock_point_is_found_in_either_direction():
    vctrl = [0.35, 0.6, 0.85]
    steep_top = params(delay_vctrl_v=[vctrl] * 4, delay_s=[[3.0e-9, 2.5e-9, 1.5e-9]] * 4)
    steep_bottom = params(delay_vctrl_v=[vctrl] * 4, delay_s=[[3.5e-9, 2.5e-9, 2.0e-9]] * 4)
    frequencies = [1 / 3.2e-9, 1 / T, 1 / 1.8e-9]
    assert model.worst_bandwidth(steep_top, frequencies)["vctrl_v"] > 0.6
    assert model.worst_bandwidth(steep_bottom, frequencies)["vctrl_v"] < 0.6
    assert model.worst_bandwidth(steep_top, frequencies[::-1])["vctrl_v"] > 0.6


def test_worst_bandwidth_skips_points_outside_the_window():
    p = params(delay_vctrl_v=[[0.35, 0.6, 0.85]] * 4, delay_s=[[3.0e-9, 2.5e-9, 1.5e-9]] * 4)
    assert model.worst_bandwidth(p, [1 / T, 1 / 1.2e-9])["frequency_hz"] == pytest.approx(1 / T)
    with pytest.raises(ValueError):
        model.worst_bandwidth(p, [1 / 1.2e-9])


def test_each_band_uses_its_own_pump_current():
    p = params(shares=(1.1, 1.0, 0.85, 0.6))
    assert model.pump_currents_a(p, 3, 0.5) == pytest.approx((12e-6, 12e-6))
    assert [float(model.beta(p, band, 0.5)) for band in range(4)] == pytest.approx([0.11, 0.1, 0.085, 0.06])
    errors = model.step_response(p, 3, 10, T, start_error_s=300e-12)
    assert errors == pytest.approx(300e-12 * 0.94 ** np.arange(10), abs=1e-16)
    assert model.pump_charge_c(p, 2, 100e-12, 0.5) == pytest.approx(17e-6 * 100e-12)
    with pytest.raises(ValueError, match="band 4"):
        model.pump_currents_a(p, 4, 0.5)


def test_acquisition_pulse_charge_follows_the_band():
    p = params(shares=(1.1, 1.0, 0.85, 0.6))
    steps = []
    for band in (0, 3):
        core = model.Core(p)
        core.filter.vctrl_v = core.filter.bias_v = 0.5
        core.steer = 1
        before = core.filter.vctrl_v
        core.cycle(band=band, acq=True)
        steps.append(core.filter.vctrl_v - before)
    assert steps == pytest.approx([22e-6 * 185e-12 / 1e-12, 12e-6 * 185e-12 / 1e-12])


def test_pump_current_sets_the_bandwidth():
    low = model.bandwidth_hz(params(icp=20e-6), [1 / T])
    high = model.bandwidth_hz(params(icp=80e-6), [1 / T])
    assert low == pytest.approx(model.sampled_bandwidth_hz(0.1, T), rel=1e-3)
    assert high > 3 * low


# parameter files

def write(tmp_path, data):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return path


def test_round_trip(tmp_path):
    p = params()
    model.save_parameters(p, tmp_path / "p.json")
    assert model.load_parameters(tmp_path / "p.json") == p


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"corner": "tt", "filter_f": 2e-12,')
    with pytest.raises(ValueError, match="not JSON"):
        model.load_parameters(path)


@pytest.mark.parametrize("name", ["filter_f", "delay_s", "overlap_s", "source", "notes"])
def test_missing_field_is_named(tmp_path, name):
    data = linear_parameters()
    del data[name]
    with pytest.raises(ValueError, match=name):
        model.load_parameters(write(tmp_path, data))


@pytest.mark.parametrize("name, value", [
    ("filter_f", "2p"), ("filter_f", -2e-12), ("filter_f", True), ("bias_pole_hz", 0),
    ("window_v", [0.85, 0.35]), ("window_v", [0.35, 1.5]), ("preset_v", 1.3), ("icp_up_a", [1e-5]), ("icp_up_a", [[1e-5, 1e-5]] * 3),
    ("icp_dn_a", [[1e-5, -1e-5]] * 4),
    ("droop_v_per_s", None), ("slow_threshold", 2.4), ("corner", ""), ("line_white_s2", -1e-24),
])
def test_garbled_field_is_named(tmp_path, name, value):
    with pytest.raises(ValueError, match=name):
        model.load_parameters(write(tmp_path, linear_parameters(**{name: value})))


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "nan.json"
    path.write_text(json.dumps(linear_parameters()).replace('"overlap_s": 3.7e-10', '"overlap_s": NaN'))
    with pytest.raises(ValueError, match="overlap_s"):
        model.load_parameters(path)


def test_delay_table_must_rise_in_control(tmp_path):
    data = linear_parameters(delay_vctrl_v=[[0.2, 0.5, 0.5]] * 4)
    with pytest.raises(ValueError, match=r"delay_s\[0\]"):
        model.load_parameters(write(tmp_path, data))


def test_unknown_field_fails(tmp_path):
    with pytest.raises(ValueError, match="pump_gain"):
        model.load_parameters(write(tmp_path, linear_parameters(pump_gain=4)))


def test_case_file_loads():
    p = model.load_parameters(CASES / "model_tt.json")
    assert p.corner == "tt"
    assert all(np.all(np.diff(d) < 0) for d in p.delay_s)


# detectors

def test_lead_and_lag_around_one_period():
    p = params()
    assert model.samplers(p, T - 100e-12, T, 0.5)[:2] == (1, 0)
    assert model.samplers(p, T, T, 0.5)[:2] == (0, 0)
    assert model.samplers(p, T + 100e-12, T, 0.5)[:2] == (0, 1)
    assert model.samplers(p, T - 40e-12, T, 0.5)[:2] == (0, 0)


def test_short_line_reads_like_a_slow_one():
    assert model.samplers(params(), 0.4 * T, T, 0.5)[:2] == (0, 1)


def test_slow_threshold_and_its_alias():
    p = params()
    assert model.samplers(p, 1.28 * T, T, 0.5)[2] == 0
    assert model.samplers(p, 1.32 * T, T, 0.5)[2] == 1
    assert model.samplers(p, 2.3 * T, T, 0.5)[2] == 1
    assert model.samplers(p, 2.6 * T, T, 0.5)[2] == 0
    assert model.samplers(p, T, T, 0.46)[2] == 0
    assert model.samplers(p, T, T, 0.54)[2] == 0


def test_slow_threshold_moves_with_duty():
    p = params()
    assert model.samplers(p, 1.38 * T, T, 0.46)[2] == 0
    assert model.samplers(p, 1.38 * T, T, 0.54)[2] == 1


# Core

def run(core, cycles, **inputs):
    return [core.cycle(**inputs) for _ in range(cycles)]


def test_core_preset_then_lock():
    p = params()
    core = model.Core(p)
    out = run(core, 30, preset=True)
    assert out[-1]["vctrl_v"] == pytest.approx(0.6, abs=1e-3)
    out = run(core, 120, arm=True)
    assert abs(out[-1]["error_s"]) < 1e-12
    assert out[-1]["locked_true"] == 1
    assert out[-1]["lead"] == 0 and out[-1]["lag"] == 0


def test_core_arm_acts_from_the_next_cycle():
    core = model.Core(params())
    run(core, 30, preset=True)
    first = core.cycle(arm=True)
    second = core.cycle(arm=True)
    assert second["vctrl_v"] == pytest.approx(first["vctrl_v"], abs=1e-9)
    third = core.cycle(arm=True)
    # D is 0.5 ns short of T at 0.6 V, so the PFD pumps down
    assert third["vctrl_v"] < second["vctrl_v"] - 1e-3


def test_core_ph0_alive_divides_by_sixteen_and_stops_with_pd():
    core = model.Core(params())
    run(core, 20, preset=True)
    alive = [core.cycle()["ph0_alive"] for _ in range(32)]
    assert sum(np.diff(alive) != 0) == 4
    held = [core.cycle(pd=True)["ph0_alive"] for _ in range(20)]
    assert len(set(held)) == 1


def test_core_pd_drifts_down():
    p = params(droop_v_per_s=2e3)
    core = model.Core(p)
    run(core, 30, preset=True)
    out = run(core, 100, pd=True)
    assert out[-1]["vctrl_v"] == pytest.approx(0.6 - 99 * 2e3 * T, abs=1e-4)


def test_core_acq_pumps_up_only_while_slow():
    vctrl = [0.2, 0.5, 1.0]
    slow_line = params(delay_vctrl_v=[vctrl] * 4, delay_s=[[5e-9, 4.5e-9, 1.5e-9]] * 4)
    core = model.Core(slow_line)
    run(core, 40, preset=True, band=1)
    out = run(core, 3, acq=True, band=1)
    step = 20e-6 * 185e-12 / 1e-12
    assert out[0]["slow"] == 1
    assert out[2]["vctrl_v"] - out[1]["vctrl_v"] == pytest.approx(step, rel=1e-6)
    fast = model.Core(params())
    run(fast, 40, preset=True)
    out = run(fast, 5, acq=True)
    assert out[-1]["slow"] == 0
    assert out[-1]["vctrl_v"] == pytest.approx(out[0]["vctrl_v"], abs=1e-9)


@pytest.mark.parametrize("droop", [2e3, -2e3])
def test_core_stopped_reference_only_droops(droop):
    core = model.Core(params(droop_v_per_s=droop))
    run(core, 30, preset=True)
    run(core, 120, arm=True)
    out = run(core, 400, arm=True, clock_running=False)
    assert out[-1]["vctrl_v"] - out[0]["vctrl_v"] == pytest.approx(399 * droop * T, rel=1e-9)
    assert len({value["ph0_alive"] for value in out}) == 1


def test_core_resumes_locked_after_a_stop():
    core = model.Core(params())
    run(core, 30, preset=True)
    run(core, 120, arm=True)
    stopped = run(core, 400, arm=True, clock_running=False)
    after = core.cycle(arm=True)
    assert after["vctrl_v"] == pytest.approx(stopped[0]["vctrl_v"], abs=1e-12)
    assert abs(after["error_s"]) < 1e-12 and after["locked_true"] == 1


@pytest.mark.parametrize("setting, late", [(-3, 0), (-2, 0), (-1, 1), (0, 1), (3, 1)])
def test_core_spacing_decision(setting, late):
    # midpoint 10 ps late, 6 ps a step: settings -2 and below bring phase 2 early
    trim_e, trim_l = model.trim_codes(setting)
    core = model.Core(params())
    run(core, 20, preset=True)
    run(core, 2, spc_rst=True, trim_e=trim_e, trim_l=trim_l)
    run(core, 16, trim_e=trim_e, trim_l=trim_l)
    out = core.cycle(spc_strobe=True, trim_e=trim_e, trim_l=trim_l)
    assert out["spc_valid"] == 1
    assert out["spc_out"] == late


def test_core_offset_override_flips_the_decision():
    core = model.Core(params(), midpoint_offset_s=-10e-12)
    run(core, 20, preset=True)
    run(core, 2, spc_rst=True)
    run(core, 16)
    assert core.cycle(spc_strobe=True)["spc_out"] == 0


def test_core_early_strobe_is_not_valid():
    core = model.Core(params())
    run(core, 20, preset=True)
    run(core, 2, spc_rst=True)
    run(core, 5)
    assert core.cycle(spc_strobe=True)["spc_valid"] == 0


def test_kept_band_probes_from_the_fastest():
    vctrl = [0.2, 0.6, 1.0]
    bands = [[2.0e-9, 1.6e-9, 1.2e-9], [2.6e-9, 2.2e-9, 1.8e-9], [3.6e-9, 3.0e-9, 2.4e-9], [5e-9, 4.2e-9, 3.4e-9]]
    p = params(delay_vctrl_v=[vctrl] * 4, delay_s=bands)
    assert model.kept_band(p, T) == 1
    assert model.kept_band(p, 2e-9) == 0


# jitter

def test_line_white_noise_through_the_high_pass():
    p = params(line_white_s2=(1e-12) ** 2)
    terms = model.jitter_terms(p, 0, 0.5, T)
    # the noise gain of (z - 1) / (z - 1 + beta) for white input is 2 / (2 - beta)
    assert terms["line"] == pytest.approx(1e-24 * 2 / 1.9, rel=0.01)
    assert terms["pump"] == 0


def test_pump_white_noise_through_the_low_pass():
    white = 1e-22
    p = params(pump_white_a2_per_hz=white)
    terms = model.jitter_terms(p, 0, 0.5, T)
    charge = 0.5 * white * 370e-12
    # 1 / (z - 1 + beta) has the noise gain 1 / (beta (2 - beta))
    expected = (5e-9 / 1e-12) ** 2 * charge / (0.1 * 1.9)
    assert terms["pump"] == pytest.approx(expected, rel=0.01)
    assert terms["line"] == 0


def test_obuf_passes_straight_through():
    p = params(obuf_jitter_s=0.4e-12)
    assert model.random_jitter_s(p, 0, 0.5, T) == pytest.approx(0.4e-12, rel=1e-3)


def test_rx_passes_close_to_unity():
    # 1 + H (z - 1) has the impulse response 1 + beta, then -beta^2 (1 - beta)^(n - 1)
    p = params(rx_jitter_s=1e-12)
    gain = 1.1 ** 2 + 0.1 ** 3 / 1.9
    assert model.jitter_terms(p, 0, 0.5, T)["rx"] == pytest.approx(1e-24 * gain, rel=0.01)


def test_front_cells_share_the_line_noise():
    p = params(line_white_s2=1e-24, front_share=0.5)
    terms = model.jitter_terms(p, 0, 0.5, T)
    assert terms["front"] == pytest.approx(0.5e-24 * (1.1 ** 2 + 0.1 ** 3 / 1.9), rel=0.01)


def test_stalled_line_passes_no_edges():
    core = model.Core(params(stall_v=[0.25, 0.0, 0.0, 0.0], droop_v_per_s=-1e6))
    run(core, 30, preset=True)
    run(core, 200, pd=True)
    out = run(core, 40)
    assert out[-1]["vctrl_v"] < 0.25
    assert len({o["ph0_alive"] for o in out}) == 1
