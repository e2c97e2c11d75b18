import math

import numpy as np
import pytest

from whitap import blocks
from whitap.sim import SimulationFailed

T = 2.5e-9


def line_edges(segment_s, launches, first_s=0.0):
    """Rising edges at phases 0, 4, ..., 32 for a line whose k-th segment takes segment_s[k]."""
    starts = first_s + T * np.arange(launches)
    nodes = [starts]
    for delay in segment_s:
        nodes.append(nodes[-1] + delay)
    return nodes


# line delay from segments

def test_segment_delay_sums_unequal_segments():
    segments = 0.3e-9 + 10e-12 * np.arange(8)
    edges = line_edges(segments, 6)
    assert blocks.segment_delay(edges, 2.6e-9, 8.0e-9) == pytest.approx(segments.sum(), abs=1e-16)


def test_segment_delay_uses_only_edges_after_the_step():
    # the line slows at 5 ns: edges launched earlier keep their old delay
    fast, slow = line_edges([0.25e-9] * 8, 2), line_edges([0.4e-9] * 8, 3, first_s=2 * T)
    edges = [np.concatenate(pair) for pair in zip(fast, slow)]
    assert blocks.segment_delay(edges, 4.9e-9, 12e-9) == pytest.approx(3.2e-9, abs=1e-16)


def test_segment_delay_is_nan_when_a_segment_saw_no_fresh_edge():
    edges = line_edges([0.4e-9] * 8, 3)
    assert math.isnan(blocks.segment_delay(edges, 0.1e-9, 2.2e-9))


def test_midpoint_error_sign():
    for late in (5e-12, -5e-12):
        ph0 = 1e-9 + T * np.arange(4)
        ph4 = ph0 + 312.5e-12
        ph2 = ph0 + 156.25e-12 + late
        assert blocks.midpoint_error(ph0, ph2, ph4, 0.0, 10e-9) == pytest.approx(late, abs=1e-16)


# delay tables

def transfer(points=241):
    vctrl = np.linspace(0, 1.2, points)
    return {"vctrl_v": vctrl, "current_a": 2e-6 + 100e-6 * np.maximum(vctrl - 0.25, 0) + 1e-9 * vctrl}


def measured(delays):
    return {band: {"vctrl_v": [0.35, 0.475, 0.6], "delay_s": list(d), "midpoint_s": [0.0] * 3}
            for band, d in enumerate(delays)}


def law(a, b, vctrl):
    return a + b / np.interp(vctrl, transfer()["vctrl_v"], transfer()["current_a"])


def test_delay_table_follows_a_plus_b_over_i():
    truth = [(1e-9 * (1 + band), 2e-14 * (1 + band)) for band in range(4)]
    data = measured([law(a, b, np.array([0.35, 0.475, 0.6])) for a, b in truth])
    tables, residual, stall, refill = blocks.delay_table(data, transfer(), 1.2)
    assert residual < 1e-9
    assert stall == [0.0] * 4 and refill == []
    for (vctrl, delay), (a, b) in zip(tables, truth):
        assert vctrl[0] == pytest.approx(0.1) and 0.35 in vctrl and vctrl[-1] == pytest.approx(0.85)
        assert delay == pytest.approx(law(a, b, np.array(vctrl)), rel=1e-9)


def test_delay_table_stall_and_refill():
    good = law(1e-9, 2e-14, np.array([0.35, 0.475, 0.6]))
    stalled = [np.nan, good[1], good[2]]
    refilled = [good[0], good[1], np.nan]
    tables, _, stall, refill = blocks.delay_table(measured([good, stalled, good, refilled]), transfer(), 1.2)
    assert stall == [0.0, 0.35, 0.0, 0.0]
    assert refill == [(3, 0.6)]
    assert tables[1][0][0] > 0.35


def test_delay_table_needs_two_points():
    good = law(1e-9, 2e-14, np.array([0.35, 0.475, 0.6]))
    with pytest.raises(SimulationFailed, match="band 2"):
        blocks.delay_table(measured([good, good, [np.nan, np.nan, good[2]], good]), transfer(), 1.2)


def test_delay_table_rejects_a_line_that_slows_with_current():
    good = law(1e-9, 2e-14, np.array([0.35, 0.475, 0.6]))
    with pytest.raises(SimulationFailed, match="band 1"):
        blocks.delay_table(measured([good, good[::-1], good, good]), transfer(), 1.2)


# noise

def test_fit_flicker_recovers_both_terms():
    frequency = np.geomspace(1e4, 2e8, 13)
    white, flicker = blocks.fit_flicker(frequency, 3e-23 + 2e-16 / frequency)
    assert white == pytest.approx(3e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-16, rel=1e-6)


@pytest.mark.parametrize("psd", [np.full(5, np.nan), -np.ones(5), np.ones(4)])
def test_fit_flicker_rejects_bad_spectra(psd):
    with pytest.raises(ValueError):
        blocks.fit_flicker(np.geomspace(1e4, 1e8, 5), psd)


def test_noise_terms_known_answer():
    frequency = np.geomspace(1e4, 2e8, 13)

    def stage(white, flicker=0.0, current=1e-4):
        return {"frequency_hz": frequency, "psd": white + flicker / frequency, "current_a": current}

    stages = {"ideal_mid": stage(2e-23), "ideal_out": stage(4e-23), "real_mid": stage(6e-23), "real_out": stage(4e-23),
              "pump_up": stage(1e-23, 1e-16), "pump_dn": stage(3e-23), "rx_mid": stage(1e-23, current=1e-3),
              "rx_out": stage(1e-23, current=1e-3), "obuf_n1": stage(0.0), "obuf_n2": stage(0.0),
              "obuf_clk_out": stage(2e-23, current=2e-3)}
    isf = {"dut_mid": {"square_s3_per_c2": 1e-3, "area_s2_per_c": 1e-6},
           "row3": {"square_s3_per_c2": 3e-3, "area_s2_per_c": -2e-6}}
    transitions = {name: 60e-12 for name in ("rx_mid", "rx_out", "obuf_n1", "obuf_n2", "obuf_clk_out")}
    terms = blocks.noise_terms(stages, isf, transitions, 1.2)
    assert terms["line_white_s2"] == pytest.approx(8 * (1e-23 * 1e-3 + 2e-23 * 3e-3), rel=1e-6)
    assert terms["line_flicker_s2"] == pytest.approx(0.0, abs=1e-40)
    # bias: only the real-bias excess of mid (4e-23), coherent over 8 cells
    assert terms["bias_white_s2_per_hz"] == pytest.approx((8 * 1e-6 * math.sqrt(4e-23)) ** 2, rel=1e-6)
    assert terms["pump_white_a2_per_hz"] == pytest.approx(4e-23, rel=1e-6)
    assert terms["pump_flicker_a2"] == pytest.approx(1e-16, rel=1e-6)
    rx = 2 * 0.5e-23 * (60e-12 / 0.6) / 1e-6
    assert terms["rx_jitter_s"] == pytest.approx(math.sqrt(rx), rel=1e-6)
    assert terms["obuf_jitter_s"] == pytest.approx(math.sqrt(1e-23 * 1e-10 / 4e-6), rel=1e-6)


# kicks

def test_kick_shifts_sign_and_size():
    lead = -300e-12
    offsets = np.array([-100e-12, 0.0, 100e-12])
    shifts = np.array([2e-12, -5e-12, 0.5e-12])
    crossings = 1e-9 + T * np.arange(1, 4)
    kicks = crossings + offsets - blocks.KICK_WIDTH_S / 2
    edges = np.concatenate([[crossings[0] - lead - T], crossings - lead + shifts])
    assert blocks.kick_shifts(edges, kicks, offsets, lead) == pytest.approx(shifts, abs=1e-16)


def test_kick_shifts_need_an_edge_near_each_kick():
    with pytest.raises(SimulationFailed):
        blocks.kick_shifts(np.array([1e-9]), [5e-9], [0.0], -300e-12)


# edges

def test_slew_on_a_ramp():
    time_s = np.linspace(0, 2e-9, 20001)
    wave = np.clip((time_s - 1e-9) / 100e-12, 0, 1) * 1.2
    middle, transition = blocks.slew(time_s, wave, 1.2, True, 0.5e-9)
    assert middle == pytest.approx(1.05e-9, abs=1e-14)
    assert transition == pytest.approx(60e-12, abs=1e-14)
    falling = 1.2 - wave
    assert blocks.slew(time_s, falling, 1.2, False, 0.5e-9)[0] == pytest.approx(1.05e-9, abs=1e-14)
    with pytest.raises(SimulationFailed):
        blocks.slew(time_s, wave, 1.2, False, 0.5e-9)


# logs and netlists

PUMP_LOG = """up 0.35 1.5e-05
dn 0.35 1.4e-05
up 0.6 4.5e-05
dn 0.6 4.4e-05
leak_a = -1e-11
preset_low_a = 4e-05
preset_high_a = -4e-05
"""


def test_read_pump_log():
    values = blocks.read_pump_log(PUMP_LOG, 2)
    assert values["up_a"] == [1.5e-05, 4.5e-05]
    assert values["dn_a"] == [1.4e-05, 4.4e-05]
    assert values["leak_a"] == -1e-11
    assert values["preset_ohm"] == pytest.approx(0.1 / 8e-5)


@pytest.mark.parametrize("log", [PUMP_LOG.replace("dn 0.6 4.4e-05\n", ""), PUMP_LOG.replace("leak_a = -1e-11", "leak_a = nan"),
                                 PUMP_LOG.replace("up 0.35 1.5e-05", "up 0.35 -1.5e-05"), ""])
def test_read_pump_log_rejects_garbled_logs(log):
    with pytest.raises(SimulationFailed):
        blocks.read_pump_log(log, 2)


NETLIST = """* cells
.subckt cp up dn up_acq preset pd
+ ibias vctrl vdd vss
XN_D nd1 ibias vss vss sg13_lv_nmos w=16u l=1u ng=4
.ends cp
.subckt dcell in out vcn vcp band0 band1 vdd vss
XMN2 mid in n1 vss sg13_lv_nmos w=1u l=0.13u
XMN1 n1 vcn vss vss sg13_lv_nmos w=10u l=0.26u
.ends
"""


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))


def test_instance_wires_by_port_name(netlist):
    nets = {"up": "u", "dn": "d", "up_acq": "0", "dn_acq": "0", "preset": "p", "pd": "0", "ibias": "i",
            "vctrl": "v", "vdd": "vdd", "vss": "0"}
    assert blocks.instance("xcp", "cp", nets, optional=("dn_acq",)) == "xcp u d 0 p 0 i v vdd 0 cp\n"


def test_instance_fails_on_a_missing_or_unknown_port(netlist):
    with pytest.raises(SimulationFailed, match="vctrl"):
        blocks.instance("xcp", "cp", {"up": "u", "dn": "d", "up_acq": "0", "preset": "p", "pd": "0", "ibias": "i",
                                      "vdd": "vdd", "vss": "0"})
    with pytest.raises(SimulationFailed, match="dn_acq"):
        blocks.instance("xcp", "cp", {"up": "u", "dn": "d", "up_acq": "0", "dn_acq": "0", "preset": "p", "pd": "0",
                                      "ibias": "i", "vctrl": "v", "vdd": "vdd", "vss": "0"})


def test_probe_subckt_brings_out_inner_nodes(netlist):
    text = blocks.probe_subckt("dcell", ["mid"])
    assert text.startswith(".subckt dcell_probe in out vcn vcp band0 band1 vdd vss mid\n")
    assert "XMN1 n1 vcn vss vss" in text and text.rstrip().endswith(".ends dcell_probe")
    with pytest.raises(SimulationFailed, match="n9"):
        blocks.probe_subckt("dcell", ["n9"])
    with pytest.raises(SimulationFailed, match="lf"):
        blocks.subckt("lf")


def test_echoed_values():
    assert blocks.echoed("x = 1.5\ny = -2e-3\n", ["x", "y"]) == {"x": 1.5, "y": -2e-3}
    for text in ("x = 1.5\n", "x = 1.5\ny = abc\n", "x = 1.5\ny = inf\n"):
        with pytest.raises(SimulationFailed):
            blocks.echoed(text, ["x", "y"])
