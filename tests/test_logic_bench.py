import re
import sys
from pathlib import Path

import pytest

from whitap import logic_bench
from whitap.logic_bench import BenchError, parse_reset_log, parse_results, run_reset_test

sys.path.insert(0, str(Path(__file__).parent / "logic"))
import harness  # noqa: E402


# results files

def write(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    return path


def test_results_pass_and_fail(tmp_path):
    path = write(tmp_path, """<testsuites><testsuite name="all">
        <testcase name="a" classname="cases"/>
        <testcase name="b" classname="cases"><failure message="lock time (2.4 us against 2.0 us)"/></testcase>
        <testcase name="c" classname="cases"><error message="crashed"/></testcase>
        </testsuite></testsuites>""")
    assert parse_results(path) == [("a", True, ""), ("b", False, "lock time (2.4 us against 2.0 us)"),
                                   ("c", False, "crashed")]


@pytest.mark.parametrize("text", [
    "", "<testsuites><testsuite>", "<testsuites><testsuite/></testsuites>",
    "<testsuites><testsuite><testcase name='a'><skipped/></testcase></testsuite></testsuites>",
    "<testsuites><testsuite><testcase/></testsuite></testsuites>",
])
def test_results_garbled_or_empty_fail(tmp_path, text):
    with pytest.raises(BenchError):
        parse_results(write(tmp_path, text))


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        parse_results(tmp_path / "results.xml")


# reset test log

def test_reset_log_count():
    assert parse_reset_log("check after reset: 0 unknown bits\nchecks = 10\nunknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", [
    "checks = 10\n", "unknown_outputs = 0\n", "checks = 10\nunknown_outputs = x\n",
    "checks = 0\nunknown_outputs = 0\n", "checks = 1\nunknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_reset_log_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        parse_reset_log(text)


def test_reset_test_sees_an_output_left_unreset(tmp_path):
    sources = []
    for path in logic_bench.RTL:
        text = path.read_text()
        if path.name == "whitap_phase_walker.sv":
            # the select loses its reset, so all five sel pins start unknown
            reset = "        if (!rst_n) begin\n            step_count <= '0;\n            alive_seen <= 1'b0;\n"
            assert reset + "            select     <= '0;\n" in text
            text = text.replace(reset + "            select     <= '0;\n", reset, 1)
        copy = tmp_path / path.name
        copy.write_text(text)
        sources.append(copy)
    assert run_reset_test(tmp_path, sources) == 5
    assert run_reset_test(tmp_path, logic_bench.RTL) == 0


# records of a case

def observed(state, locked=0, band=0):
    return harness.STATES.index(state) << 18 | locked << 22 | band


def test_fields_of_the_observed_vector():
    value = observed("HOLD", locked=1, band=2) | 1 << 23 | 1 << 4 | 0b10110 << 11
    assert harness.field(value, "state") == harness.STATES.index("HOLD")
    assert (harness.field(value, "locked"), harness.field(value, "lol"), harness.field(value, "arm")) == (1, 1, 1)
    assert harness.field(value, "band") == 2
    assert harness.field(value, "sel_gray") == 0b10110
    assert harness.field(value, "sel") == 27
    assert harness.field(value, "pd") == 0


def test_gray_code_of_the_carries():
    assert [harness.gray_code(code) for code in (0, 1, 7, 8, 15, 16, 31)] == \
        [0b00000, 0b00001, 0b00100, 0b01100, 0b01000, 0b11000, 0b10000]
    assert all(harness.gray_code(code) >> 4 == code >> 4 for code in range(32))


def test_gray_round_trip_and_one_pin_a_step():
    assert [harness.gray_to_binary(harness.gray_code(code)) for code in range(32)] == list(range(32))
    for code in range(32):
        assert bin(harness.gray_code(code) ^ harness.gray_code((code + 1) % 32)).count("1") == 1


def test_select_faults_of_a_clean_walk_across_the_wrap():
    codes = [29, 30, 31, 0, 1, 0, 31]
    changes = [(40 * index, harness.gray_code(old), harness.gray_code(new))
               for index, (old, new) in enumerate(zip(codes, codes[1:]))]
    assert harness.select_faults(changes) == ([], [])


def test_select_faults_of_binary_pins():
    # binary codes on the pins: 7 to 8 flips four pins and 31 to 0 five, while 2 to 3 happens to be
    # a Gray step (3 to 2)
    changes = [(0, 7, 8), (40, 31, 0), (80, 2, 3)]
    flips, jumps = harness.select_faults(changes)
    assert flips == [(7, 8), (31, 0)]
    assert jumps == [(5, 15), (21, 0)]


def test_select_faults_of_a_skipped_code():
    changes = [(0, harness.gray_code(3), harness.gray_code(3) ^ 0b01000)]
    flips, jumps = harness.select_faults(changes)
    assert flips == []
    assert jumps == [(3, 12)]


def test_transitions_and_first_lock():
    states = ["RESET", "RESET", "WAKE", "BAND", "BAND", "ACQ", "TRACK", "LOCKED", "LOCKED"]
    values = [observed(state, locked=int(state == "LOCKED")) for state in states]
    times = [10 * index for index in range(len(values))]
    assert [name for _, name in harness.transitions(times, values)] == \
        ["RESET", "WAKE", "BAND", "ACQ", "TRACK", "LOCKED"]
    assert harness.transitions(times, values, 4)[:2] == [(40, "BAND"), (50, "ACQ")]
    assert harness.first_time(times, values, "locked") == 70
    assert harness.first_time(times, values, "locked", 1, 8) == 80
    assert harness.first_time(times, values, "locked", 1, 9) is None


def test_stays_in_a_state():
    states = ["RESET", "WAKE", "BAND", "ACQ", "ACQ", "WAKE", "BAND", "ACQ", "ACQ", "ACQ"]
    values = [observed(state) for state in states]
    assert harness.stays(values, "ACQ") == [(3, 5), (7, None)]
    assert harness.stays(values, "WAKE") == [(1, 2), (5, 6)]
    assert harness.stays(values, "TRACK") == []


def test_field_changes_of_watched_vectors():
    vectors = [(0, observed("LOCKED", locked=1)), (95, observed("PAUSE")), (130, observed("PAUSE") | 1 << 5),
               (200, observed("TRACK")), (250, observed("LOCKED", locked=1))]
    assert harness.field_changes(vectors, "state") == [
        (95, 6, 9), (200, 9, 4), (250, 4, 6)]
    assert harness.field_changes(vectors, "locked", 100) == [(250, 0, 1)]
    assert harness.field_changes(vectors, "pd", 0, 199) == [(130, 0, 1)]
    assert harness.field_changes(vectors[:1], "state") == []


def test_state_names_follow_the_rtl_codes():
    rtl = (logic_bench.ROOT / "rtl" / "whitap_sequencer.sv").read_text()
    codes = dict((name, int(code)) for name, code in re.findall(r"^\s+([A-Z]+)\s+= 4'd(\d+)", rtl, re.M))
    assert codes["PAUSE"] == 9
    assert {name: harness.STATES.index(name) for name in harness.STATES} == codes


def test_new_fields_of_the_observed_vector():
    value = observed("ACQ") | 1 << 26 | 1 << 28
    assert (harness.field(value, "slow_sync"), harness.field(value, "lol_event"),
            harness.field(value, "track_with_slow")) == (1, 0, 1)
    assert harness.field(value, "state") == harness.STATES.index("ACQ")


# runs that cannot start

def test_lock_from_reset_without_parameters_raises(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.lock_from_reset(tmp_path / "absent.json", 400e6, 0.5)


def test_work_folder_from_a_relative_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", "relative")
    folder = logic_bench.work_folder("cases")
    assert folder.is_absolute() and folder.parent == tmp_path / "relative"


def test_bench_exits_non_zero_without_its_parameters(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "SLOW_FASTEST_PARAMETERS", tmp_path / "absent.json")
    assert logic_bench.main([]) == 1
    assert "failures =" not in capsys.readouterr().out
