"""Noise currents of the stages an edge crosses, and the jitter terms they give with the ISF."""

import math
from pathlib import Path

import numpy as np

from whitap.decks import echoed, instance, probe_subckt, subckt
from whitap.sim import SimulationFailed, read_table, run_deck
from whitap.tuning import SEGMENTS

NOISE_GRID = "dec 3 1e4 2e8"


def fit_flicker(frequency_hz, psd):
    """White level W and flicker coefficient K of psd = W + K / f, fitted in relative error."""
    frequency_hz, psd = np.asarray(frequency_hz, dtype=float), np.asarray(psd, dtype=float)
    if frequency_hz.shape != psd.shape or frequency_hz.size < 2:
        raise ValueError("fit_flicker: need two or more matching points")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0) and np.all(frequency_hz > 0)):
        raise ValueError("fit_flicker: spectrum has negative or non-finite values")
    weight = 1 / np.maximum(psd, 1e-300)
    design = np.column_stack([np.ones_like(frequency_hz), 1 / frequency_hz]) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, psd * weight, rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def forced_stage(label, sense, cell, nets, node, level, ports=None):
    """An instance with one output node held at level by a source; the source's current,
    read as a voltage by a unit transresistance, is the stage's noise current at that bias."""
    return (f"{instance(label, cell, nets, optional=('dn_acq',), ports=ports)}"
            f"vforce_{sense} {node} 0 {level:.6g}\n"
            f"h{sense} sense_{sense} 0 vforce_{sense} 1\n")


# every stage that a rising output edge crosses, with the input level that turns its driver on
LINE_STAGES = {"mid": "n", "out": "p"}
RX_STAGES = ["mid", "out"]
OBUF_STAGES = ["n1", "n2", "clk_out"]


def noise_decks(vdd, vctrl, band, vcn, vcp):
    """.noise at the bias points where each stage slews, for the rising output edge.

    A dcell passes a rising edge as its first stage pulling mid down (NMOS starving device) and
    its second stage pulling out up (PMOS), both with in high. Each node is held at mid-swing.
    The pair is built on ideal vcn and vcp (the cell alone) and on the real bias (cell and bias),
    and the pump is read with up on and with dn on. rx takes a rising input and obuf a falling
    one, which is the rising edge at clk_out; they go in a deck of their own, because every
    analysis reruns the operating point of the whole deck.
    """
    half = vdd / 2
    supply = {"vdd": "vdd", "vss": "0"}
    reference = "vnoise noise_in 0 dc 0 ac 1\nrnoise noise_in 0 1meg\n"
    loop = [probe_subckt("dcell", ["mid"]),
            f"vdd vdd 0 {vdd}\nvctrl vctrl 0 {vctrl:.6g}\nvcni vcni 0 {vcn:.6g}\nvcpi vcpi 0 {vcp:.6g}\n"
            f"vband0 band0 0 {vdd * (band & 1)}\nvband1 band1 0 {vdd * (band >> 1 & 1)}\nvhigh high 0 {vdd}\n"
            "xbias vctrl vcn vcp ibias 0 vdd 0 bias\nxcopy vctrl vcn2 vcp2 ibias2 0 vdd 0 bias\n" + reference]
    loop_senses = []
    cell = {**supply, "band0": "band0", "band1": "band1", "in": "high"}
    dcell_ports = subckt("dcell")[0] + ["mid"]
    for kind, n, p in (("ideal", "vcni", "vcpi"), ("real", "vcn", "vcp")):
        for node in LINE_STAGES:
            sense = f"{kind}_{node}"
            nets = {**cell, "vcn": n, "vcp": p, "out": f"{sense}_out", "mid": f"{sense}_mid", node: sense}
            loop.append(forced_stage(f"xcell_{sense}", sense, "dcell_probe", nets, sense, half, dcell_ports))
            loop.append(f"xnext_{sense} {nets['out']} {sense}_next {n} {p} band0 band1 vdd 0 dcell\n")
            loop_senses.append(sense)
    pump = {**supply, "up_acq": "0", "dn_acq": "0", "preset": "0", "pd": "0", "band0": "band0", "band1": "band1"}
    for direction, bias_out in (("up", "ibias"), ("dn", "ibias2")):
        sense = f"pump_{direction}"
        nets = {**pump, "ibias": bias_out, "up": "high" if direction == "up" else "0",
                "dn": "high" if direction == "dn" else "0", "vctrl": sense}
        loop.append(forced_stage(f"xcp_{direction}", sense, "cp", nets, sense, vctrl))
        loop_senses.append(sense)

    edge = [probe_subckt("rx", ["mid"]), probe_subckt("obuf", ["n1", "n2"]),
            f"vdd vdd 0 {vdd}\nvhigh high 0 {vdd}\n" + reference]
    edge_senses = []
    rx_ports = subckt("rx")[0] + ["mid"]
    obuf_ports = subckt("obuf")[0] + ["n1", "n2"]
    for node in RX_STAGES:
        sense = f"rx_{node}"
        nets = {**supply, "in": "high", "out": f"{sense}_out", "mid": f"{sense}_mid", node: sense}
        edge.append(forced_stage(f"x{sense}", sense, "rx_probe", nets, sense, half, rx_ports))
        edge_senses.append(sense)
    for node in OBUF_STAGES:
        sense = f"obuf_{node}"
        nets = {**supply, "in": "0", "clk_out": f"{sense}_out", "n1": f"{sense}_n1", "n2": f"{sense}_n2", node: sense}
        edge.append(forced_stage(f"x{sense}", sense, "obuf_probe", nets, sense, half, obuf_ports))
        edge_senses.append(sense)

    decks = []
    for name, text, senses in (("noise_loop", loop, loop_senses), ("noise_edge", edge, edge_senses)):
        control = ["set num_threads=1", "op"]
        for sense in senses:
            control += [f"let current = i(vforce_{sense})", f'echo "current_{sense} = $&current"']
        for index, sense in enumerate(senses):
            control += [f"noise v(sense_{sense}) vnoise {NOISE_GRID}", f"setplot noise{2 * index + 1}",
                        f"wrdata noise_{sense}.txt onoise_spectrum"]
        decks.append((name, "".join(text) + ".control\n" + "\n".join(control) + "\n.endc\n", senses))
    return decks


def stage_noise(folder, vdd, vctrl, band, vcn, vcp):
    """Noise current PSD (A^2/Hz) and drive current of every forced stage."""
    found = {}
    for name, body, senses in noise_decks(vdd, vctrl, band, vcn, vcp):
        text = run_deck(folder, name, body)
        currents = echoed(text, [f"current_{sense}" for sense in senses])
        for sense in senses:
            frequency, values = read_table(Path(folder) / f"noise_{sense}.txt", 1)
            psd = values[:, 0] ** 2
            if not np.all(np.isfinite(psd)) or not np.any(psd > 0):
                raise SimulationFailed(f"noise: {sense} spectrum is empty or not finite")
            found[sense] = {"frequency_hz": frequency, "psd": psd, "current_a": abs(currents[f"current_{sense}"])}
    return found


# jitter terms

def noise_terms(stages, isf, transitions, vdd):
    """Noise fields of the parameter set from the forced-stage spectra and the measured ISF.

    A white current S/2 (two-sided) moves an edge by an rms of sqrt(S/2 * integral of ISF^2).
    Flicker changes slowly against one crossing, so it moves the edge by the ISF's area times the
    current. The bias's share is the real-bias cell less the ideal one, and it acts on every cell
    alike, so the 8 cells of D add in amplitude. rx and obuf stages, which were not kicked, take
    an ISF of 1/I over their 20 to 80% time stretched to the full swing.
    """
    line_white, line_flicker = 0.0, 0.0
    bias_white_amplitude, bias_flicker_amplitude = 0.0, 0.0
    for node, sense in (("dut_mid", "mid"), ("row3", "out")):
        ideal = stages[f"ideal_{sense}"]
        white, flicker = fit_flicker(ideal["frequency_hz"], ideal["psd"])
        line_white += white / 2 * isf[node]["square_s3_per_c2"]
        line_flicker += flicker * isf[node]["area_s2_per_c"] ** 2
        extra = np.maximum(stages[f"real_{sense}"]["psd"] - ideal["psd"], 0.0)
        bias_white, bias_flicker = fit_flicker(ideal["frequency_hz"], extra)
        bias_white_amplitude += abs(isf[node]["area_s2_per_c"]) * math.sqrt(bias_white)
        bias_flicker_amplitude += abs(isf[node]["area_s2_per_c"]) * math.sqrt(bias_flicker)

    pump_white, pump_flicker = 0.0, 0.0
    for direction in ("up", "dn"):
        white, flicker = fit_flicker(stages[f"pump_{direction}"]["frequency_hz"], stages[f"pump_{direction}"]["psd"])
        pump_white += white
        pump_flicker += flicker

    def stage_jitter(names):
        total = 0.0
        for name in names:
            stage = stages[name]
            white, _ = fit_flicker(stage["frequency_hz"], stage["psd"])
            total += white / 2 * (transitions[name] / 0.6) / stage["current_a"] ** 2
        return math.sqrt(total)

    return {
        "line_white_s2": SEGMENTS * line_white,
        "line_flicker_s2": SEGMENTS * line_flicker,
        "bias_white_s2_per_hz": (SEGMENTS * bias_white_amplitude) ** 2,
        "bias_flicker_s2": (SEGMENTS * bias_flicker_amplitude) ** 2,
        "pump_white_a2_per_hz": pump_white,
        "pump_flicker_a2": pump_flicker,
        "rx_jitter_s": stage_jitter([f"rx_{node}" for node in RX_STAGES]),
        "obuf_jitter_s": stage_jitter([f"obuf_{node}" for node in OBUF_STAGES]),
    }
