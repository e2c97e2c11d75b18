from pathlib import Path

import pytest

from whitap.flow import (FlowError, parse_antennas, parse_area, parse_lock_ns, parse_power_mw,
                         parse_route_violations, parse_worst_slacks)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# timing

def test_worst_slacks_known():
    setup, hold = parse_worst_slacks(case("flow_timing_slow.log"))
    assert setup == pytest.approx(1.7093)
    assert hold == pytest.approx(0.2106)


def test_negative_slack_keeps_its_sign():
    text = case("flow_timing_slow.log").replace("worst slack min 0.2106", "worst slack min -0.0312")
    assert parse_worst_slacks(text)[1] == pytest.approx(-0.0312)


@pytest.mark.parametrize("change", [
    ("worst slack min 0.2106\n", ""),
    ("worst slack max 1.7093", "worst slack max 1.7093\nworst slack max 2.0"),
    ("worst slack max 1.7093", "worst slack max INF"),
    ("worst slack max 1.7093", "worst slack max 1,7093"),
])
def test_slack_missing_or_garbled_fails(change):
    with pytest.raises(FlowError):
        parse_worst_slacks(case("flow_timing_slow.log").replace(*change))


# routing

def test_route_violations_from_last_iteration():
    text = case("flow_route.log")
    assert "Number of violations = 9." in text
    assert parse_route_violations(text) == 0


def test_route_violations_left():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 4.")
    assert parse_route_violations(text) == 4


@pytest.mark.parametrize("change", [
    ("[INFO DRT-0198] Complete detail routing.", ""),
    ("[INFO DRT-0199]", "[INFO DRT-0000]"),
])
def test_route_log_cut_short_fails(change):
    with pytest.raises(FlowError):
        parse_route_violations(case("flow_route.log").replace(*change))


# power, area and antennas

def test_power_known():
    assert parse_power_mw(case("flow_power.log")) == pytest.approx(0.988302)


def test_area_known():
    assert parse_area(case("flow_power.log")) == (pytest.approx(14466), pytest.approx(43))


def test_antennas_nets_and_pins_apart():
    text = case("flow_power.log").replace("Found 0 net violations", "Found 2 net violations")
    text = text.replace("Found 0 pin violations", "Found 3 pin violations")
    assert parse_antennas(text) == (2, 3)


@pytest.mark.parametrize("change", [
    ("unannotated     0", "unannotated     12"),
    ("Annotated 3564 pin activities.", "Annotated 0 pin activities."),
    ("Annotated 3564 pin activities.\n", ""),
    ("Total                8.55527e-04", "Sum                  8.55527e-04"),
    ("Group                   Internal", "Group                   Inner"),
    ("[INFO ORD-0030] Using 1 thread(s).",
     "[INFO ORD-0030] Using 1 thread(s).\nWarning: clock clk_cfg vcd period 40.000 differs from SDC clock period 10.000"),
])
def test_power_missing_or_garbled_fails(change):
    with pytest.raises(FlowError):
        parse_power_mw(case("flow_power.log").replace(*change))


@pytest.mark.parametrize("change", [
    ("[INFO ANT-0002] Found 0 net violations.\n", ""),
    ("[INFO ANT-0001] Found 0 pin violations.", "[INFO ANT-0001] Found some pin violations."),
])
def test_antennas_missing_or_garbled_fails(change):
    with pytest.raises(FlowError):
        parse_antennas(case("flow_power.log").replace(*change))


def test_lock_line():
    assert parse_lock_ns("VCD info: dumpfile activity.vcd opened for output.\nlocked_at_ns = 800.0\n") == 800.0
    with pytest.raises(FlowError):
        parse_lock_ns("no lock within 5000 cycles, status 00000000\n")
