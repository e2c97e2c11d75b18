"""Impulse sensitivity of the delay cell from charge kicks on a short row."""

import re
from pathlib import Path

import numpy as np

from whitap.decks import PERIOD_S, clock, probe_subckt
from whitap.sim import ROOT, SimulationFailed, falling_edges, read_table, rising_edges, run_deck

KICKS = 10
KICK_CHARGE_C = 2e-15
KICK_WIDTH_S = 20e-12
SETTLED_S = 0.5e-12


def wire_load():
    """The row wire cap that gen_matrix puts on every phase node."""
    match = re.search(r"(?im)^xcw\d+\s+ph0\s+vss\s+cparasitic\s+c=(\S+)", (ROOT / "circuits/matrix.spice").read_text())
    if not match:
        raise SimulationFailed("matrix.spice: no wire load on phase 0")
    return match.group(1)


def isf_deck(vdd, vcn, vcp, band, kicks, with_obuf):
    """A short row of dcells behind rx at 400 MHz, each node loaded as in the matrix, with charge
    kicks on the middle cell's mid and out nodes and obuf on a tap of the next node.

    kicks maps a node to its list of kick times. The row has no averaging resistors.
    """
    wire = wire_load()
    nodes = [f"row{k}" for k in range(6)]
    text = [probe_subckt("dcell", ["mid"]), f"""
.include "{ROOT / 'circuits/matrix.spice'}"
vdd vdd 0 {vdd}
{clock(vdd)}
vcn vcn 0 {vcn:.6g}
vcp vcp 0 {vcp:.6g}
vband0 band0 0 {vdd * (band & 1)}
vband1 band1 0 {vdd * (band >> 1 & 1)}
xrx clk_pin row0 vdd 0 rx
"""]
    for k in range(1, 6):
        cell = "dcell_probe" if k == 3 else "dcell"
        extra = " dut_mid" if k == 3 else ""
        text.append(f"xcell{k} {nodes[k - 1]} {nodes[k]} vcn vcp band0 band1 vdd 0{extra} {cell}\n")
    for k, node in enumerate(nodes[1:], 1):
        text.append(f"xtap{k}a {node} tap{k}a vdd 0 matrix_tap\nxtap{k}b {node} tap{k}b vdd 0 matrix_tap\n"
                    f"xleaf{k} tap{k}a vdd 0 matrix_leafload\nxsense{k} tap{k}b vdd 0 matrix_sbufload\n"
                    f"xwire{k} {node} 0 cparasitic c={wire}\n")
    if with_obuf:
        text.append("xob tap4a clk_out vdd 0 obuf\ncload clk_out 0 100f\n")
    # trapezoids a quarter rise, half flat, a quarter fall; the charge is read back from vkick
    peak = KICK_CHARGE_C / (0.75 * KICK_WIDTH_S)
    for node, times in kicks.items():
        points = ["0 0"]
        for start in times:
            points += [f"{start + fraction * KICK_WIDTH_S:.6g} {level:.6g}"
                       for fraction, level in ((0, 0), (0.25, peak), (0.75, peak), (1, 0))]
        text.append(f"ikick_{node} 0 kick_{node} pwl({' '.join(points)})\nvkick_{node} kick_{node} {node} 0\n")
    return "".join(text)


ISF_WAVES = [f"v({node})" for node in ("row4", "dut_mid", "row3", "xrx.mid", "row0", "xob.n1", "xob.n2", "clk_out")]


def isf_run(folder, name, vdd, vcn, vcp, band, kicks, stop_s):
    """obuf only rides on the run without kicks, where its edges are read."""
    waves = ISF_WAVES if not kicks else ISF_WAVES[:3] + [f"i(vkick_{node})" for node in kicks]
    body = isf_deck(vdd, vcn, vcp, band, kicks, not kicks) + f"""
.control
set num_threads=1
option method=trap
tran 20p {stop_s:.6g}
wrdata {name}.txt {' '.join(waves)}
.endc
"""
    run_deck(folder, name, body)
    return read_table(Path(folder) / f"{name}.txt", len(waves))


def crossing(time_s, wave, level, rising, after_s):
    edges = rising_edges(time_s, wave, level) if rising else falling_edges(time_s, wave, level)
    edges = edges[edges > after_s]
    if not edges.size:
        raise SimulationFailed(f"isf: no {'rising' if rising else 'falling'} edge after {after_s:.3g} s")
    return float(edges[0])


def slew(time_s, wave, vdd, rising, after_s):
    """Edge time at vdd/2 and 20 to 80% transition time of the first such edge after after_s."""
    middle = crossing(time_s, wave, vdd / 2, rising, after_s)
    low = crossing(time_s, wave, 0.2 * vdd if rising else 0.8 * vdd, rising, middle - 1e-9)
    high = crossing(time_s, wave, 0.8 * vdd if rising else 0.2 * vdd, rising, middle - 1e-9)
    return middle, high - low


def kick_shifts(edges, kick_times, offsets, lead):
    """Shift of the output edge that each kick lands on, against the edge the node's crossing
    lead ahead of it would give without the kick."""
    shifts = []
    for when, offset in zip(kick_times, offsets):
        expected = when + KICK_WIDTH_S / 2 - offset - lead
        near = edges[np.argmin(np.abs(edges - expected))]
        if abs(near - expected) > PERIOD_S / 4:
            raise SimulationFailed(f"isf: no output edge near {expected:.4g} s")
        shifts.append(near - expected)
    return np.asarray(shifts)


def impulse_sensitivity(folder, vdd, vcn, vcp, band):
    """Output edge shift per unit charge on the middle cell's mid (falling) and out (rising) nodes.

    A first run without kicks gives each node's crossing against the output edge. The second
    places KICKS kicks on each node across a window of four transition times centred on its
    crossing, mid in even cycles and out in odd ones, each cycle's edge taking one kick. Its
    own edges before the first kick set the reference.
    """
    settle = 4
    plain_s, waves = isf_run(folder, "isf_reference", vdd, vcn, vcp, band, {}, (settle + 1) * PERIOD_S)
    start = (settle - 1) * PERIOD_S
    output = [crossing(plain_s, waves[:, 0], vdd / 2, True, start - k * PERIOD_S) for k in (1, 0)]
    nodes = {"dut_mid": (1, False), "row3": (2, True)}
    reference = {}
    for node, (column, rising) in nodes.items():
        middle, transition = slew(plain_s, waves[:, column], vdd, rising, output[1] - PERIOD_S)
        reference[node] = (middle - output[1], transition)

    kicks, offsets = {}, {}
    for index, (node, (lead, transition)) in enumerate(reference.items()):
        offsets[node] = np.linspace(-2 * transition, 2 * transition, KICKS)
        cycles = settle + index + 2 * np.arange(KICKS)
        kicks[node] = (output[1] + (cycles - settle + 1) * PERIOD_S + lead + offsets[node] - KICK_WIDTH_S / 2).tolist()
    stop = (settle + 2 * KICKS + 2) * PERIOD_S
    time_s, kicked = isf_run(folder, "isf_kicks", vdd, vcn, vcp, band, kicks, stop)
    edges = rising_edges(time_s, kicked[:, 0], vdd / 2)

    # the kicked run's own edges before the first kick are the reference, so both share one time grid
    last = int(np.argmin(np.abs(edges - output[1])))
    if last < 1 or abs(edges[last] - edges[last - 1] - PERIOD_S) > SETTLED_S:
        raise SimulationFailed(f"isf: the row has not settled before the kicks "
                               f"({(edges[last] - edges[last - 1]) * 1e12:.2f} ps a period)")
    drift = edges[last] - output[1]

    found = {}
    for column, (node, (lead, transition)) in enumerate(reference.items(), 3):
        charges = []
        for when in kicks[node]:
            inside = (time_s >= when - 1e-12) & (time_s <= when + KICK_WIDTH_S + 1e-12)
            charges.append(float(np.trapezoid(kicked[inside, column], time_s[inside])))
        shifts = kick_shifts(edges, kicks[node], offsets[node], lead - drift)
        charges = np.asarray(charges)
        if np.any(np.abs(charges / KICK_CHARGE_C - 1) > 0.05):
            raise SimulationFailed(f"isf: kicks on {node} delivered {np.round(charges * 1e15, 3)} fC "
                                   f"against {KICK_CHARGE_C * 1e15:g} fC")
        gamma = np.asarray(shifts) / charges
        found[node] = {"offset_s": offsets[node], "gamma_s_per_c": gamma, "transition_s": transition,
                       "square_s3_per_c2": float(np.trapezoid(gamma ** 2, offsets[node])),
                       "area_s2_per_c": float(np.trapezoid(gamma, offsets[node])),
                       "end_share": float(max(abs(gamma[0]), abs(gamma[-1])) / np.max(np.abs(gamma)))}

    # slews of rx and obuf for their own estimate
    rx_mid = slew(plain_s, waves[:, 3], vdd, False, start)
    rx_out = slew(plain_s, waves[:, 4], vdd, True, start)
    obuf = [slew(plain_s, waves[:, 5], vdd, True, start), slew(plain_s, waves[:, 6], vdd, False, start),
            slew(plain_s, waves[:, 7], vdd, True, start)]
    transitions = {"rx_mid": rx_mid[1], "rx_out": rx_out[1], "obuf_n1": obuf[0][1], "obuf_n2": obuf[1][1],
                   "obuf_clk_out": obuf[2][1]}
    return found, transitions
