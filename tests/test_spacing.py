import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from whitap import spacing
from whitap.spacing import read_edges

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PERIOD_S = 2.5e-9
LSB_S = PERIOD_S / 32
T0_S = 5e-9
TIGHT = 1e-9


def edges_from_steps(steps_lsb, t0_s=T0_S, lsb_s=LSB_S):
    return (t0_s + lsb_s * np.concatenate(([0.0], np.cumsum(steps_lsb)))).tolist()


def edges_from_inl(inl_lsb, t0_s=T0_S, lsb_s=LSB_S):
    return (t0_s + lsb_s * (np.arange(33) + np.asarray(inl_lsb))).tolist()


def as_text(edges_s):
    return "\n".join(f"edge{k} = {t:.12e}" for k, t in enumerate(edges_s)) + "\n"


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "whitap.spacing", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)


def measure(edges_s, period_s=PERIOD_S):
    return spacing.measure(edges_s, period_s)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# uniform line

def test_uniform_400mhz_is_flat():
    result = measure(edges_from_steps([1.0] * 32))

    assert result.lsb_s == pytest.approx(78.125e-12, rel=1e-12)
    assert result.period_s == pytest.approx(2.5e-9, rel=1e-12)
    assert result.mean_step_s == pytest.approx(78.125e-12, rel=1e-12)
    assert result.steps_s == pytest.approx([78.125e-12] * 32, rel=1e-9)
    assert result.dnl == pytest.approx([0.0] * 32, abs=TIGHT)
    assert result.inl == pytest.approx([0.0] * 33, abs=TIGHT)
    assert result.dnl_lsb < TIGHT and result.inl_lsb < TIGHT


def test_lsb_follows_the_reference_not_the_span():
    result = measure(edges_from_steps([1.0] * 32, lsb_s=80e-12))

    assert result.lsb_s == pytest.approx(78.125e-12, rel=1e-12)
    assert result.span_s == pytest.approx(2.56e-9, rel=1e-12)
    assert result.dnl == pytest.approx([80 / 78.125 - 1] * 32, abs=TIGHT)
    assert result.inl[32] == pytest.approx(32 * (80 / 78.125 - 1), abs=TIGHT)


def test_lsb_at_another_reference():
    result = measure(edges_from_steps([1.0] * 32, lsb_s=62.5e-12), period_s=2e-9)

    assert result.lsb_s == pytest.approx(62.5e-12, rel=1e-12)
    assert result.dnl_lsb < TIGHT and result.inl_lsb < TIGHT


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_shifted_phase_32_lands_in_the_last_step(shift):
    edges = edges_from_steps([1.0] * 32)
    edges[32] += shift * LSB_S
    result = measure(edges)

    # an LSB taken from the span would spread the shift and give 0.288 or -0.310 here, and 0 at edge 32
    expected_dnl = np.zeros(32)
    expected_dnl[31] = shift
    assert result.dnl == pytest.approx(expected_dnl.tolist(), abs=TIGHT)
    assert result.inl[32] == pytest.approx(shift, abs=TIGHT)
    assert result.inl[:32] == pytest.approx([0.0] * 32, abs=TIGHT)
    assert result.dnl_worst == pytest.approx(shift, abs=TIGHT)


@pytest.mark.parametrize("period", [0.0, -2.5e-9, float("nan")])
def test_bad_reference_period_is_refused(period):
    with pytest.raises(ValueError, match="reference period"):
        measure(edges_from_steps([1.0] * 32), period_s=period)


# single steps

def test_long_step_gives_positive_dnl():
    steps = [1.0] * 32
    steps[9], steps[20], steps[26] = 1.5, 0.75, 0.75
    result = measure(edges_from_steps(steps))

    expected_dnl = np.zeros(32)
    expected_dnl[[9, 20, 26]] = 0.5, -0.25, -0.25
    expected_inl = np.zeros(33)
    expected_inl[10:21], expected_inl[21:27] = 0.5, 0.25

    assert result.dnl == pytest.approx(expected_dnl.tolist(), abs=TIGHT)
    assert result.inl == pytest.approx(expected_inl.tolist(), abs=TIGHT)
    assert result.dnl_worst == pytest.approx(0.5, abs=TIGHT)
    assert result.dnl_lsb == pytest.approx(0.5, abs=TIGHT)
    assert result.lsb_s == pytest.approx(LSB_S, rel=1e-12)


def test_early_edge_gives_short_step():
    edges = edges_from_steps([1.0] * 32)
    edges[12] -= 0.3 * LSB_S
    result = measure(edges)

    assert result.dnl[11] == pytest.approx(-0.3, abs=TIGHT)
    assert result.dnl[12] == pytest.approx(0.3, abs=TIGHT)
    assert result.inl[12] == pytest.approx(-0.3, abs=TIGHT)
    assert result.inl_worst == pytest.approx(-0.3, abs=TIGHT)


def test_swapped_edges_are_refused():
    edges = edges_from_steps([1.0] * 32)
    edges[7], edges[8] = edges[8], edges[7]

    with pytest.raises(ValueError, match="edge8 .* is not after edge7"):
        measure(edges)
    with pytest.raises(ValueError, match="strictly increase"):
        read_edges(as_text(edges))


def test_equal_edges_are_refused():
    edges = edges_from_steps([1.0] * 32)
    edges[20] = edges[19]

    with pytest.raises(ValueError, match="edge20"):
        measure(edges)


# bow

@pytest.mark.parametrize("peak", [0.4, -0.4])
def test_bow_peaks_at_mid_line(peak):
    k = np.arange(33)
    inl = peak * k * (32 - k) / 256
    result = measure(edges_from_inl(inl))

    assert result.inl == pytest.approx(inl.tolist(), abs=TIGHT)
    assert result.inl_worst == pytest.approx(peak, abs=TIGHT)
    assert result.inl_lsb == pytest.approx(0.4, abs=TIGHT)
    assert int(np.argmax(np.abs(result.inl))) == 16
    assert result.dnl == pytest.approx((peak * (31 - 2 * k[:32]) / 256).tolist(), abs=TIGHT)
    assert result.dnl_lsb == pytest.approx(0.4 * 31 / 256, abs=TIGHT)
    assert result.lsb_s == pytest.approx(LSB_S, rel=1e-12)


# worst-case pick

PAIRS = [(0.3, -0.2), (-0.2, 0.3), (0.2, -0.3), (-0.3, 0.2)]


@pytest.mark.parametrize("first, second", PAIRS)
def test_worst_dnl_keeps_sign(first, second):
    steps = [1.0] * 32
    steps[3], steps[10], steps[20] = 1 + first, 1 + second, 1 - first - second
    result = measure(edges_from_steps(steps))
    expected = first if abs(first) > abs(second) else second

    assert result.dnl_worst == pytest.approx(expected, abs=TIGHT)
    assert result.dnl_lsb == pytest.approx(abs(expected), abs=TIGHT)


@pytest.mark.parametrize("first, second", PAIRS)
def test_worst_inl_keeps_sign(first, second):
    inl = np.zeros(33)
    inl[5], inl[20] = first, second
    result = measure(edges_from_inl(inl))
    expected = first if abs(first) > abs(second) else second

    assert result.inl_worst == pytest.approx(expected, abs=TIGHT)
    assert result.inl_lsb == pytest.approx(abs(expected), abs=TIGHT)
    assert result.inl[0] == 0.0 and result.inl[32] == pytest.approx(0.0, abs=TIGHT)


# measure input checks

@pytest.mark.parametrize("count", [0, 32, 34])
def test_wrong_count_is_refused(count):
    with pytest.raises(ValueError, match="expected 33 edges"):
        measure(edges_from_steps([1.0] * 34)[:count])


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_finite_edge_is_refused(bad):
    edges = edges_from_steps([1.0] * 32)
    edges[4] = bad

    with pytest.raises(ValueError, match="edge4 is not finite"):
        measure(edges)


# reading ngspice output

def test_read_ignores_other_lines_and_sorts():
    edges = edges_from_steps([1.0] * 32)
    lines = as_text(edges).splitlines()
    text = "\n".join(["Circuit: spacing", "", "vctrl_v = 6.0e-01", *reversed(lines),
                      "ngspice-45 done"])

    assert read_edges(text) == pytest.approx(edges, rel=1e-12)


def test_read_takes_ngspice_padding():
    edges = edges_from_steps([1.0] * 32)
    text = "\n".join(f"  edge{k}               =  {t:.6e}  " for k, t in enumerate(edges))

    assert read_edges(text) == pytest.approx(edges, abs=1e-15)


def test_read_missing_index():
    text = as_text(edges_from_steps([1.0] * 32)).replace("edge12 =", "gate12 =")

    with pytest.raises(ValueError, match=r"missing edge12$"):
        read_edges(text)


def test_read_empty_text():
    with pytest.raises(ValueError, match="missing edge0, edge1,"):
        read_edges("")


def test_read_duplicated_index():
    text = as_text(edges_from_steps([1.0] * 32)) + "edge7 = 5.55e-09\n"

    with pytest.raises(ValueError, match="edge7 is given twice"):
        read_edges(text)


@pytest.mark.parametrize("line", ["edge33 = 7.6e-09", "edge-1 = 4.9e-09", "edge100 = 1e-09"])
def test_read_index_out_of_range(line):
    text = as_text(edges_from_steps([1.0] * 32)) + line + "\n"

    with pytest.raises(ValueError, match="out of range"):
        read_edges(text)


@pytest.mark.parametrize("value", ["6.1406edge15 = 6.21875e-09", "", "failed", "1.2e-0x9", "nan"])
def test_read_garbled_value(value):
    lines = as_text(edges_from_steps([1.0] * 32)).splitlines()
    lines[14] = f"edge14 = {value}"
    text = "\n".join(lines)

    with pytest.raises(ValueError, match="edge14 value"):
        read_edges(text)


# command line

def test_cli_case_file():
    result = run_cli(CASES / "spacing_bumps.txt")

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = figures(result.stdout)
    assert list(values) == ["dnl_lsb", "inl_lsb", "dnl_worst", "inl_worst", "lsb_ps", "span_ps"]
    assert values["dnl_lsb"] == pytest.approx(0.4, abs=1e-4)
    assert values["inl_lsb"] == pytest.approx(0.6, abs=1e-4)
    assert values["dnl_worst"] == pytest.approx(-0.4, abs=1e-4)
    assert values["inl_worst"] == pytest.approx(0.6, abs=1e-4)
    assert values["lsb_ps"] == pytest.approx(78.125, abs=1e-3)
    assert values["span_ps"] == pytest.approx(2500, abs=1e-3)


def test_cli_shifted_end():
    result = run_cli(CASES / "spacing_shifted_end.txt")

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["dnl_worst"] == pytest.approx(-0.32, abs=1e-4)
    assert values["inl_worst"] == pytest.approx(-0.32, abs=1e-4)
    assert values["span_ps"] == pytest.approx(2500 - 25, abs=1e-3)


def test_cli_period_option():
    result = run_cli(CASES / "spacing_shifted_end.txt", "--period-ps", 2475)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lsb_ps"] == pytest.approx(2475 / 32, abs=1e-3)
    # phases 0 to 31 stay one old LSB apart, so phase 31 sits furthest out and phase 32 is on time
    assert values["inl_worst"] == pytest.approx(31 * (78.125 / (2475 / 32) - 1), abs=1e-4)


def test_cli_garbled_file():
    result = run_cli(CASES / "spacing_garbled.txt")

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert "edge14 value" in result.stderr and "not a number" in result.stderr


def test_cli_missing_file():
    result = run_cli(CASES / "no_such_file.txt")

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert "no_such_file.txt" in result.stderr
