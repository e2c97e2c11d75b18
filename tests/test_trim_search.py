import sys
from dataclasses import replace
from pathlib import Path

import pytest

from whitap import model
from whitap.logic_bench import ROOT, parse_results
from whitap.trim_search import BALANCED, EARLY, LATE, decision, decision_sequences, replay, search

TYPICAL = model.load_parameters(ROOT / "tests" / "cases" / "model_tt.json")


def linear(offset_steps, dead_zone_steps=0.15, asked=None):
    """Midpoint late by offset_steps trim steps at setting 0, with the comparator's dead zone."""
    def decide(setting):
        if asked is not None:
            asked.append(setting)
        error = offset_steps + setting
        if abs(error) <= dead_zone_steps:
            return BALANCED
        return LATE if error > 0 else EARLY
    return decide


# decisions

def test_decision_from_both_orders():
    assert decision(1, 0) == LATE
    assert decision(0, 1) == EARLY
    assert decision(0, 0) == BALANCED and decision(1, 1) == BALANCED


@pytest.mark.parametrize("readings", [(2, 0), (0, None), (True, 0.5)])
def test_decision_rejects_garbled_readings(readings):
    with pytest.raises(ValueError):
        decision(*readings)


# search

@pytest.mark.parametrize("best", range(-3, 4))
def test_search_ends_on_every_setting(best):
    result = search(linear(-best))
    assert (result.setting, result.done, result.fail) == (best, True, False)


@pytest.mark.parametrize("offset, expected", [
    (0.4, 0), (-0.4, 0), (0.6, 0), (-0.6, 0), (1.4, -1), (-1.6, 1), (2.4, -2), (-2.6, 2),
])
def test_search_between_two_settings_keeps_the_one_nearer_zero(offset, expected):
    result = search(linear(offset))
    assert (result.setting, result.done, result.fail) == (expected, True, False)


@pytest.mark.parametrize("offset, end", [(3.4, -3), (-3.4, 3), (10.0, -3)])
def test_search_fails_past_an_end(offset, end):
    result = search(linear(offset))
    assert (result.setting, result.done, result.fail) == (end, False, True)


def test_search_asks_zero_then_two_then_one():
    asked = []
    search(linear(1.6, asked=asked))
    assert asked == [0, -2, -1]


def test_search_rejects_a_garbled_decision():
    with pytest.raises(ValueError):
        search(lambda setting: 2)


def test_every_decision_sequence():
    sequences = decision_sequences()
    assert len(sequences) == 15 and len(set(sequences)) == 15
    ends = {replay(sequence).setting for sequence in sequences}
    assert ends == set(range(-3, 4))
    fails = [sequence for sequence in sequences if replay(sequence).fail]
    assert fails == [(LATE, LATE, LATE), (EARLY, EARLY, EARLY)]


def test_replay_rejects_a_short_sequence():
    with pytest.raises(ValueError):
        replay((LATE, LATE, LATE, LATE))


# the model's comparator

@pytest.mark.parametrize("best", range(-3, 4))
def test_model_calibration_reaches_every_setting(best):
    result = model.calibration(TYPICAL, midpoint_offset_s=-best * TYPICAL.trim_step_s)
    assert (result.setting, result.done, result.fail) == (best, True, False)


@pytest.mark.parametrize("offset_ps", [-0.9, 0.9])
def test_model_comparator_offset_is_a_dead_zone(offset_ps):
    # 0.5 ps of midpoint error lies inside 0.9 ps of offset of either sign
    params = replace(TYPICAL, comparator_offset_s=offset_ps * 1e-12)
    assert model.spacing_decision(params, 0, midpoint_offset_s=0.5e-12) == BALANCED
    assert model.spacing_decision(params, 0, midpoint_offset_s=1.5e-12) == LATE
    assert model.spacing_decision(params, 0, midpoint_offset_s=-1.5e-12) == EARLY


def test_model_untrimmable_fails():
    result = model.calibration(TYPICAL, midpoint_offset_s=5 * TYPICAL.trim_step_s)
    assert (result.setting, result.fail) == (-3, True)


# the RTL against the search

def test_rtl_follows_the_search_on_every_sequence(tmp_path):
    from cocotb_tools.runner import get_runner

    cases = ROOT / "tests" / "logic"
    for folder in (cases, ROOT):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    source = ROOT / "rtl" / "whitap_trim_calibration.sv"
    results = tmp_path / "results.xml"
    runner = get_runner("icarus")
    runner.build(sources=[source], hdl_toplevel="whitap_trim_calibration", build_dir=tmp_path / "sim",
                 timescale=("1ns", "1ps"), always=True, log_file=tmp_path / "build.log")
    runner.test(test_module="trim_search_cases", hdl_toplevel="whitap_trim_calibration",
                build_dir=tmp_path / "sim", test_dir=tmp_path, seed=1, results_xml=str(results),
                log_file=tmp_path / "trim_search_cases.log")
    outcome = parse_results(results)
    assert [name for name, _, _ in outcome] == ["every_sequence", "abort_restores_the_last_result"]
    assert all(passed for _, passed, _ in outcome), outcome
