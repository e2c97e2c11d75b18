"""Block runs at one corner that give the phase-domain model its parameters."""

import contextlib
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from whitap import model
from whitap.lockpoint import sense_loads
from whitap.sim import ROOT, SimulationFailed, falling_edges, read_table, rising_edges, run_deck

TROUBLE = re.compile(r"(?m)^\s*(Error|ERROR)\b.*$|simulation\(s\) aborted|Timestep too small"
                     r"|Unknown (device|model|subcircuit).*")

PERIOD_S = 2.5e-9
BANDS = [0, 1, 2, 3]
WINDOW_MARGIN_V = 0.35
BELOW_WINDOW_V = 0.1
FILL_S = 2e-9
STEP_MARGIN_S = 20e-12
PLATEAU_LIMIT = 4
LINE_STEP_S = 50e-12
SEGMENTS = 8
POLE_PROBE_HZ = 1e5
KICKS = 10
KICK_CHARGE_C = 2e-15
KICK_WIDTH_S = 20e-12
SETTLED_S = 0.5e-12
NOISE_GRID = "dec 3 1e4 2e8"
FRONT_CELLS = 4

# figures this bench does not simulate, with where they come from
TAKEN = {
    "slow_threshold": (1.3, "fld threshold as D/T at 400 MHz and 50% duty, from the fld design runs at tt, "
                            "not rerun by the model bench"),
    "acq_pulse_s": (185e-12, "fld acquisition pulse from the fld design runs at tt (111 ps at ss), not rerun by "
                             "the model bench"),
    "lead_lag_window_s": (65e-12, "pfd sampler window from the pfd design runs at tt (about 100 ps at ss), not "
                                  "rerun by the model bench"),
    "trim_step_s": (6e-12, "the middle of the 4 to 8 ps design range of the midpoint trim step, not simulated"),
    "comparator_offset_s": (0.82e-12, "spacing comparator offset after the swap, as a phase 2 shift: minus half the "
                                      "mean swapped offset of -1.64 ps of interval difference, bench spc at tt, "
                                      "5 samples of 2 copies, schematic; not rerun by the model bench"),
}


@contextlib.contextmanager
def timed(name, log):
    """Records the wall time of one block run in log."""
    start = time.monotonic()
    yield
    log[name] = time.monotonic() - start


# netlist helpers

def netlist_text():
    return Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")


def subckt(name, text=None):
    """Header ports and body of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text() if text is None else text)
    header = re.search(rf"(?im)^\.subckt[ \t]+{re.escape(name)}[ \t]+([^\n]*)$", text)
    if not header:
        raise SimulationFailed(f"subcircuit {name} not found in the netlist")
    end = re.compile(r"(?im)^\.ends\b").search(text, header.end())
    if not end:
        raise SimulationFailed(f"subcircuit {name} has no .ends")
    ports = [word for word in header.group(1).split() if "=" not in word]
    return ports, text[header.end() + 1:end.start()]


def instance(label, name, nets, optional=(), ports=None):
    """An instance wired by port name, so a port added or dropped in the block shows up here.

    Ports named in optional may be missing from the block; every other net must have its port.
    """
    ports = subckt(name)[0] if ports is None else ports
    lowered = {key.lower(): value for key, value in nets.items()}
    unknown = sorted(set(lowered) - {port.lower() for port in ports} - {o.lower() for o in optional})
    if unknown:
        raise SimulationFailed(f"{name} has no port {', '.join(unknown)}")
    missing = [port for port in ports if port.lower() not in lowered]
    if missing:
        raise SimulationFailed(f"{label}: no net for port {', '.join(missing)} of {name}")
    return f"{label} " + " ".join(lowered[port.lower()] for port in ports) + f" {name}\n"


def probe_subckt(name, nodes):
    """A copy of a block with some inner nodes brought out as extra ports, named NAME_probe."""
    ports, body = subckt(name)
    for node in nodes:
        if not re.search(rf"(?i)(^|\s){re.escape(node)}(\s|$)", body, re.M):
            raise SimulationFailed(f"{name} has no inner node {node}")
    return f".subckt {name}_probe {' '.join(ports + list(nodes))}\n{body}.ends {name}_probe\n"


def wire_load():
    """The row wire cap that gen_matrix puts on every phase node."""
    match = re.search(r"(?im)^xcw\d+\s+ph0\s+vss\s+cparasitic\s+c=(\S+)", (ROOT / "circuits/matrix.spice").read_text())
    if not match:
        raise SimulationFailed("matrix.spice: no wire load on phase 0")
    return match.group(1)


def echoed(text, names):
    """Values the deck printed as 'name = number'; a missing or unreadable one fails."""
    values = {}
    for name in names:
        match = re.search(rf"(?m)^{name} = (\S+)\s*$", text)
        if not match:
            raise SimulationFailed(f"{name} not printed")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise SimulationFailed(f"{name} printed as {match.group(1)!r}") from None
        if not math.isfinite(values[name]):
            raise SimulationFailed(f"{name} printed as {match.group(1)}")
    return values


def clock(vdd, period_s=PERIOD_S):
    high = period_s / 2 - 60e-12
    return (f"vclk clk_src 0 pulse(0 {vdd} 0 60p 60p {high:.6g} {period_s:.6g})\n"
            "rclk clk_src clk_pin 50\ncpad clk_pin 0 50f\n")


def window(vdd):
    return WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V


# bias transfer

def bias_transfer(folder, vdd):
    """DC transfer of bias: vcn, vcp and the pump copy of the converter current against vctrl."""
    body = f"""
vdd vdd 0 {vdd}
xbias vctrl vcn vcp ibias 0 vdd 0 bias
vsink ibias 0 0.5
vctrl vctrl 0 {vdd / 2}
.control
set num_threads=1
dc vctrl 0 {vdd} 0.005
wrdata bias_dc.txt v(vcn) v(vcp) i(vsink)
.endc
"""
    run_deck(folder, "bias_dc", body)
    vctrl, values = read_table(Path(folder) / "bias_dc.txt", 3)
    current = values[:, 2]
    if not np.all(np.diff(current) > 0):
        raise SimulationFailed("bias: the converter current does not rise with vctrl")
    return {"vctrl_v": vctrl, "vcn_v": values[:, 0], "vcp_v": values[:, 1], "current_a": current}


def at(transfer, key, vctrl):
    return float(np.interp(vctrl, transfer["vctrl_v"], transfer[key]))


# line delay over the window

def plateau_points(vdd):
    """Control points of every band: the bottom of the window and the preset.

    The lock points that the band search leaves lie between them, and so does the steepest
    part of each tuning curve. Bands alternate their order, so each band change happens at one
    control and only every second step slows the line.
    """
    plan = []
    for band in BANDS:
        points = [WINDOW_MARGIN_V, vdd / 2]
        plan += [(band, vctrl) for vctrl in (points if band % 2 == 0 else points[::-1])]
    return plan


class Pipe:
    """ngspice in pipe mode, so a transient can halt, take new source values and go on."""

    def __init__(self, folder, name, body):
        self.folder = Path(folder)
        self.name = name
        self.count = 0
        self.time_s = 0.0
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* Whitap {name} run\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n"
                        f".include \"{os.environ['SIGNOFF_NETLIST']}\"\n{body}\n.end\n")
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def command(self, *lines):
        self.count += 1
        mark = f"whitap_pipe_{self.count}"
        try:
            for line in (*lines, f"echo {mark}"):
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationFailed(f"{self.name}: ngspice has exited; see {self.log.name}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise SimulationFailed(f"{self.name}: ngspice exited early; see {self.log.name}")
            if line.strip() == mark:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        trouble = TROUBLE.search(text)
        # a halt at a stop point repeats the last message of the operating point, so doAnalyses
        # counts as trouble only when the run was not interrupted on purpose
        if not trouble and "simulation interrupted" not in text:
            trouble = re.search(r"doAnalyses: .*", text)
        if trouble:
            raise SimulationFailed(f"{self.name}: {trouble.group(0).strip()}; see {self.log.name}")
        return text

    def run_to(self, stop_s, step_s, limit_s):
        go = f"tran {step_s:.6g} {limit_s:.6g}" if self.time_s == 0 else "resume"
        self.command("delete all", f"stop when time > {stop_s:.6g}", go)
        self.time_s = stop_s

    def waves(self, vectors):
        path = self.folder / f"{self.name}.txt"
        path.unlink(missing_ok=True)
        self.command(f"wrdata {path.name} " + " ".join(vectors))
        time_s, values = read_table(path, len(vectors))
        if time_s[-1] < self.time_s:
            raise SimulationFailed(f"{self.name}: the transient stopped at {time_s[-1]:.4g} s")
        return time_s, values

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


def segment_delay(edges, begin_s, end_s):
    """Line delay as the sum of its eight segments, each from the last edge that crossed it
    entirely inside the plateau; NaN if some segment saw no such edge."""
    total = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        found = np.nan
        for arrival in stop[(stop > begin_s) & (stop <= end_s)][::-1]:
            launched = start[start < arrival]
            if launched.size and launched[-1] >= begin_s:
                found = arrival - launched[-1]
                break
        if not np.isfinite(found):
            return np.nan
        total += found
    return total


def midpoint_error(edges0, edges2, edges4, begin_s, end_s):
    """Phase 2 against the middle of phases 0 and 4 for the last such triple in the plateau."""
    for e4 in edges4[(edges4 > begin_s) & (edges4 <= end_s)][::-1]:
        e0 = edges0[edges0 < e4]
        e2 = edges2[edges2 < e4]
        if e0.size and e2.size and e0[-1] >= begin_s and e2[-1] > e0[-1]:
            return e2[-1] - 0.5 * (e0[-1] + e4)
    return np.nan


LINE_WAVES = [f"v(xmatrix.ph{k})" for k in range(0, 33, 4)] + ["v(xmatrix.ph2)"]


def line_deck(vdd, transfer):
    taps = " ".join(f"mtap{k}" for k in range(32))
    first = plateau_points(vdd)[0][1]
    return f"""
.include "{ROOT / 'circuits/matrix.spice'}"
vdd vdd 0 {vdd}
{clock(vdd)}
xrx clk_pin clk vdd 0 rx
xinterp clk iclk0 iclk1 iclk2 iclk3 sense_a sense_m sense_b 0 0 0 0 vcn vcp band0 band1 vdd 0 interp
{sense_loads()}xmatrix iclk0 iclk1 iclk2 iclk3 {taps} p0a p32a p0 p4 p14 p17 p32 p0m vcn vcp band0 band1 vdd 0 matrix
vcn vcn 0 {at(transfer, "vcn_v", first):.6g}
vcp vcp 0 {at(transfer, "vcp_v", first):.6g}
vband0 band0 0 0
vband1 band1 0 0
"""


def line_delays(folder, vdd, transfer):
    """D of the 8-cell line at 400 MHz on one plateau per band and control point.

    vcn and vcp are held at the bias's DC values for each vctrl by sources, so a plateau settles
    as soon as fresh edges have crossed the line and not within the bias's own lag, which
    bias_pole measures apart. The run halts every eighth of a period and moves on once each segment
    has seen an edge cross it entirely after the step, or marks the point NaN after PLATEAU_LIMIT
    periods. Returns per band the control points, the delays and the phase 2 error against the
    middle of phases 0 and 4, in rising control.
    """
    found = {band: {"vctrl_v": [], "delay_s": [], "midpoint_s": []} for band in BANDS}
    pipe = Pipe(folder, "line", line_deck(vdd, transfer))
    try:
        pipe.command("set num_threads=1", "option method=trap klu", "save " + " ".join(LINE_WAVES))
        begin = FILL_S
        queue = plateau_points(vdd)
        while queue:
            band, vctrl = queue.pop(0)
            if pipe.time_s > 0:
                pipe.command(f"alter vcn dc={at(transfer, 'vcn_v', vctrl):.6g}",
                             f"alter vcp dc={at(transfer, 'vcp_v', vctrl):.6g}",
                             f"alter vband0 dc={vdd * (band & 1)}", f"alter vband1 dc={vdd * (band >> 1 & 1)}")
                begin = pipe.time_s + STEP_MARGIN_S
            delay, midpoint = np.nan, np.nan
            while pipe.time_s < begin + PLATEAU_LIMIT * PERIOD_S:
                pipe.run_to(pipe.time_s + PERIOD_S / 8, LINE_STEP_S, 1e-6)
                if pipe.time_s < begin + PERIOD_S:
                    continue
                time_s, waves = pipe.waves(LINE_WAVES)
                edges = [rising_edges(time_s, waves[:, k], vdd / 2) for k in range(len(LINE_WAVES))]
                delay = segment_delay(edges[:SEGMENTS + 1], begin, pipe.time_s)
                if np.isfinite(delay):
                    midpoint = midpoint_error(edges[0], edges[SEGMENTS + 1], edges[1], begin, pipe.time_s)
                    break
            found[band]["vctrl_v"].append(vctrl)
            found[band]["delay_s"].append(delay)
            found[band]["midpoint_s"].append(midpoint)
            # a line stalled at the bottom of the window gets one more point halfway to the preset
            if not np.isfinite(delay) and vctrl < vdd / 2 and len(found[band]["vctrl_v"]) < 3:
                queue.insert(0, (band, 0.5 * (vctrl + vdd / 2)))
    finally:
        pipe.close()
    for values in found.values():
        order = np.argsort(values["vctrl_v"])
        for key in values:
            values[key] = [values[key][k] for k in order]
    return found


def delay_table(measured, transfer, vdd, points=11):
    """Per band, D = a + b / I fitted to the plateaus, tabulated over the window.

    I is the converter current from the DC transfer. Part of each cell's delay does not scale
    with the starving current, which a and b take up. Through the DC transfer the fit also
    carries the converter's turn-on and floor current into the table below the window, where
    no plateau is run. A band whose lowest plateaus passed no edge has
    stalled there, and its table starts above the highest of them. A plateau with no delay above
    a passing one is a line refilling after the previous band stalled, and is left out.
    Returns the tables, the largest fit residual (None when no band had more than two points),
    the stall voltages and the plateaus left out.
    """
    low, high = window(vdd)
    grid = np.concatenate([np.linspace(BELOW_WINDOW_V, low, 6)[:-1], np.linspace(low, high, points)])
    tables, residual, stall, refill = [], None, [], []
    for band in BANDS:
        v = np.asarray(measured[band]["vctrl_v"])
        d = np.asarray(measured[band]["delay_s"])
        passing = np.isfinite(d)
        if passing.sum() < 2:
            raise SimulationFailed(f"band {band}: the line passed edges on {passing.sum()} plateaus, two or more needed")
        lowest = v[passing].min()
        stalled = v[~passing & (v < lowest)]
        stall.append(float(stalled.max()) if stalled.size else 0.0)
        refill += [(band, float(x)) for x in v[~passing & (v > lowest)]]
        current = np.interp(v[passing], transfer["vctrl_v"], transfer["current_a"])
        b, a = np.polyfit(1 / current, d[passing], 1)
        if b <= 0:
            raise SimulationFailed(f"band {band}: the delay does not fall as the current rises")
        if passing.sum() > 2:
            fitted = a + b / current
            residual = max(residual or 0.0, float(np.max(np.abs(fitted - d[passing]) / d[passing])))
        keep = grid[grid > stall[-1]]
        table_current = np.interp(keep, transfer["vctrl_v"], transfer["current_a"])
        tables.append((keep.tolist(), (a + b / table_current).tolist()))
    return tables, residual, stall, refill


# pump, hold and preset

def pump_deck(vdd, vctrls, lock_v):
    nets = {"up": "up", "dn": "dn", "up_acq": "0", "dn_acq": "0", "preset": "preset", "pd": "0",
            "ibias": "ibias", "vctrl": "vctrl", "vdd": "vdd", "vss": "0"}
    points = " ".join(f"{v:.6g}" for v in vctrls)
    return f"""
vdd vdd 0 {vdd}
xbias vctrl vcn vcp ibias 0 vdd 0 bias
{instance("xcp", "cp", nets, optional=("dn_acq",))}xlf vctrl 0 lf
vctrl vctrl 0 {lock_v:.6g}
vup up 0 0
vdn dn 0 0
vpreset preset 0 0
.control
set num_threads=1
option klu
foreach point {points}
  alter vctrl dc=$point
  alter vup dc={vdd}
  alter vdn dc=0
  op
  let current = i(vctrl)
  echo "up $point $&current"
  alter vup dc=0
  alter vdn dc={vdd}
  op
  let current = -i(vctrl)
  echo "dn $point $&current"
end
alter vdn dc=0
alter vctrl dc={lock_v:.6g}
op
let current = i(vctrl)
echo "leak_a = $&current"
alter vpreset dc={vdd}
alter vctrl dc={lock_v - 0.05:.6g}
op
let current = i(vctrl)
echo "preset_low_a = $&current"
alter vctrl dc={lock_v + 0.05:.6g}
op
let current = i(vctrl)
echo "preset_high_a = $&current"
.endc
"""


def read_pump_log(text, count):
    """Currents from the pump deck's log: i(vctrl) is what the circuit pushes into the node, so
    the filter would charge at i / C."""
    rows = re.findall(r"(?m)^(up|dn) (\S+) (\S+)$", text)
    up = [float(value) for kind, _, value in rows if kind == "up"]
    dn = [float(value) for kind, _, value in rows if kind == "dn"]
    if len(up) != count or len(dn) != count:
        raise SimulationFailed(f"pump: {len(up)} up and {len(dn)} down currents in the log, expected {count} each")
    if min(up + dn) <= 0:
        raise SimulationFailed("pump: a current has the wrong sign")
    values = echoed(text, ["leak_a", "preset_low_a", "preset_high_a"])
    resistance = 0.1 / abs(values["preset_low_a"] - values["preset_high_a"])
    return {"up_a": up, "dn_a": dn, "leak_a": values["leak_a"], "preset_ohm": resistance}


def pump_and_hold(folder, vdd, vctrls, lock_v):
    """Up and down currents over the window, hold leakage at lock and the preset's source resistance."""
    return read_pump_log(run_deck(folder, "pump", pump_deck(vdd, vctrls, lock_v)), len(vctrls))


def filter_capacitance(folder):
    body = """
xlf vctrl 0 lf
iload 0 vctrl pulse(0 10u 1n 10p 10p 10n 100n)
.control
set num_threads=1
tran 10p 12n
meas tran v_start find v(vctrl) at=1n
meas tran v_stop find v(vctrl) at=11n
echo "ramp_v = $&v_stop $&v_start"
.endc
"""
    text = run_deck(folder, "filter", body)
    match = re.search(r"(?m)^ramp_v = (\S+) (\S+)", text)
    if not match:
        raise SimulationFailed("filter: ramp not measured")
    return 10e-6 * 10e-9 / (float(match.group(1)) - float(match.group(2)))


# bias pole

def bias_pole(folder, vdd, vctrl, band):
    """Lag of vcn and vcp behind vctrl, with the whole line as their load and the clock stopped.

    The first moment of each small-signal response (its group delay at low frequency) is the
    time constant of a first-order pole and the sum of them for a chain. Every starving device
    of a stopped line sits in triode and shows its whole gate capacitance, as it does between
    edges in a running line, so the lag found here is if anything long.
    """
    taps = " ".join(f"mtap{k}" for k in range(32))
    body = f"""
.include "{ROOT / 'circuits/matrix.spice'}"
vdd vdd 0 {vdd}
vclk clk 0 0
xinterp clk iclk0 iclk1 iclk2 iclk3 sense_a sense_m sense_b 0 0 0 0 vcn vcp band0 band1 vdd 0 interp
{sense_loads()}xmatrix iclk0 iclk1 iclk2 iclk3 {taps} p0a p32a p0 p4 p14 p17 p32 p0m vcn vcp band0 band1 vdd 0 matrix
xbias vctrl vcn vcp ibias 0 vdd 0 bias
vsink ibias 0 0.5
xwire_vcn vcn 0 cparasitic c=40f
xwire_vcp vcp 0 cparasitic c=40f
vctrl vctrl 0 dc {vctrl:.6g} ac 1
vband0 band0 0 {vdd * (band & 1)}
vband1 band1 0 {vdd * (band >> 1 & 1)}
.control
set num_threads=1
option klu
ac lin 1 {POLE_PROBE_HZ:g} {POLE_PROBE_HZ:g}
let lag_n = -cph(v(vcn)) / (2 * pi * {POLE_PROBE_HZ:g})
let lag_p = -cph(-v(vcp)) / (2 * pi * {POLE_PROBE_HZ:g})
let gain_n = mag(v(vcn))
let gain_p = mag(v(vcp))
echo "lag_n_s = $&lag_n"
echo "lag_p_s = $&lag_p"
echo "gain_n = $&gain_n"
echo "gain_p = $&gain_p"
.endc
"""
    values = echoed(run_deck(folder, "pole", body), ["lag_n_s", "lag_p_s", "gain_n", "gain_p"])
    tau_n, tau_p = values["lag_n_s"], values["lag_p_s"]
    if not (0 < tau_n < 1e-6 and 0 < tau_p < 1e-6):
        raise SimulationFailed(f"bias pole: lags of {tau_n:.3g} and {tau_p:.3g} s are not credible")
    # half of each edge's delay is set by the NMOS starving current and half by the PMOS one
    return 1 / (2 * math.pi * 0.5 * (tau_n + tau_p)), tau_n, tau_p


# both-on time

def pfd_overlap(folder, vdd, cycles=3):
    """up and dn both high at zero phase error, pfd driven as in the pfd and cp bench, each
    output loaded by the pump's input gate."""
    nets = {"ph0a": "ph0a", "ph32a": "ph32a", "ph0": "ph0", "ph17": "ph17", "ph32": "ph32", "arm": "vdd",
            "up": "up", "dn": "dn", "lead": "lead", "lag": "lag", "vdd": "vdd", "vss": "0"}
    half = PERIOD_S / 2
    sources = []
    arming = PERIOD_S + model.ARM_TAP * PERIOD_S
    for name, delay in (("0a", PERIOD_S), ("32a", PERIOD_S), ("0", PERIOD_S), ("32", PERIOD_S), ("17", arming)):
        sources.append(f"vs{name} s{name} 0 pulse({vdd} 0 {delay:.6g} 60p 60p {half - 60e-12:.6g} {PERIOD_S:.6g})")
        sources.append(f"xmp{name} ph{name} s{name} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1")
        sources.append(f"xmn{name} ph{name} s{name} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1")
    stop = (cycles + 1.5) * PERIOD_S
    body = f"""
vdd vdd 0 {vdd}
{chr(10).join(sources)}
{instance("xpfd", "pfd", nets)}xload_up up_or up 0 vdd 0 sg13g2_or2_1
xload_dn dn_or dn 0 vdd 0 sg13g2_or2_1
xload_lead lead_n lead vdd 0 sg13g2_inv_1
xload_lag lag_n lag vdd 0 sg13g2_inv_1
.control
set num_threads=1
option method=trap
option klu
tran 20p {stop:.6g}
meas tran up_rise when v(up)={vdd / 2} rise=1 td={stop - 1.5 * PERIOD_S:.6g}
meas tran dn_rise when v(dn)={vdd / 2} rise=1 td={stop - 1.5 * PERIOD_S:.6g}
meas tran up_fall when v(up)={vdd / 2} fall=1 td={stop - 1.5 * PERIOD_S:.6g}
meas tran dn_fall when v(dn)={vdd / 2} fall=1 td={stop - 1.5 * PERIOD_S:.6g}
echo "edges = $&up_rise $&dn_rise $&up_fall $&dn_fall"
.endc
"""
    text = run_deck(folder, "pfd", body)
    match = re.search(r"(?m)^edges = (\S+) (\S+) (\S+) (\S+)$", text)
    if not match:
        raise SimulationFailed("pfd: up and dn edges not measured")
    up_rise, dn_rise, up_fall, dn_fall = map(float, match.groups())
    overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if not 0 < overlap < PERIOD_S / 2:
        raise SimulationFailed(f"pfd: both-on time {overlap * 1e12:.0f} ps is not credible")
    return overlap


# noise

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
    pump = {**supply, "up_acq": "0", "dn_acq": "0", "preset": "0", "pd": "0"}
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


# impulse sensitivity of the cell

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


# the whole set

def measure(folder, vdd, corner, source, period_s=PERIOD_S, noise=True):
    """Every block run at this corner, returned as model parameters with a record of the runs.

    Without noise the .noise and ISF runs are left out and the noise terms stay at zero, for the
    loop bench, which only compares the model's step response.
    """
    folder = Path(folder)
    seconds = {}
    record = {}
    with timed("bias_dc", seconds):
        transfer = bias_transfer(folder, vdd)
    with timed("line", seconds):
        measured = line_delays(folder, vdd, transfer)
    tables, residual, stall, refill = delay_table(measured, transfer, vdd)
    record["line_fit_residual_pct"] = None if residual is None else 100 * residual
    record["refill_plateaus"] = refill
    record["plateaus"] = measured

    low, high = window(vdd)
    pump_points = list(np.linspace(low, high, 5))
    draft = {
        "corner": corner, "source": source, "notes": {}, "vdd_v": vdd, "window_v": [low, high], "preset_v": vdd / 2,
        "preset_settle_s": 1e-9, "delay_basis": "line plateaus", "delay_vctrl_v": [t[0] for t in tables],
        "delay_s": [t[1] for t in tables], "stall_v": stall, "pump_vctrl_v": pump_points,
        "icp_up_a": [1.0] * 5, "icp_dn_a": [1.0] * 5, "filter_f": 1.0, "overlap_s": 1.0, "bias_pole_hz": 1.0,
        "droop_v_per_s": 0.0, "midpoint_offset_s": 0.0, "front_share": FRONT_CELLS / SEGMENTS,
        "line_white_s2": 0.0, "line_flicker_s2": 0.0, "bias_white_s2_per_hz": 0.0, "bias_flicker_s2": 0.0,
        "pump_white_a2_per_hz": 0.0, "pump_flicker_a2": 0.0, "rx_jitter_s": 0.0, "obuf_jitter_s": 0.0,
        **{name: value for name, (value, _) in TAKEN.items()},
    }
    band = model.kept_band(model.parameters_from_dict(draft), period_s)
    lock_v = model.lock_control_v(model.parameters_from_dict(draft), band, period_s)
    if lock_v is None:
        raise SimulationFailed(f"band {band}, kept at the preset, does not reach one period in the window")
    record["kept_band"], record["lock_vctrl_v"] = band, lock_v

    with timed("pump", seconds):
        pump = pump_and_hold(folder, vdd, pump_points, lock_v)
    with timed("filter", seconds):
        capacitance = filter_capacitance(folder)
    with timed("pole", seconds):
        pole_hz, tau_n, tau_p = bias_pole(folder, vdd, lock_v, band)
    with timed("pfd", seconds):
        overlap = pfd_overlap(folder, vdd)
    vcn, vcp = at(transfer, "vcn_v", lock_v), at(transfer, "vcp_v", lock_v)
    record.update(bias_tau_n_s=tau_n, bias_tau_p_s=tau_p)
    if noise:
        with timed("noise", seconds):
            stages = stage_noise(folder, vdd, lock_v, band, vcn, vcp)
        with timed("isf", seconds):
            isf, transitions = impulse_sensitivity(folder, vdd, vcn, vcp, band)
        record["isf"] = {node: {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in found.items()}
                         for node, found in isf.items()}

    midpoint = measured[band]
    usable = np.isfinite(midpoint["midpoint_s"]) & np.isfinite(midpoint["delay_s"])
    offset = float(np.interp(period_s, np.asarray(midpoint["delay_s"])[usable][::-1],
                             np.asarray(midpoint["midpoint_s"])[usable][::-1]))

    draft.update({
        "preset_settle_s": pump["preset_ohm"] * capacitance,
        "delay_basis": ("D of the 8-cell line in 400 MHz steady state, on plateaus with vcn and vcp held at "
                        "the bias's DC values, at the bottom of the window and at the preset. Each band is "
                        "D = a + b / I of the converter current through its plateaus"
                        + ("" if residual is None else f" (largest residual {100 * residual:.1f}%)")
                        + ", tabulated from 0.1 V to the top of the window, so the parts below the window "
                        "and above the preset are extrapolated through the converter's DC current"),
        "icp_up_a": pump["up_a"], "icp_dn_a": pump["dn_a"], "filter_f": capacitance, "overlap_s": overlap,
        "bias_pole_hz": pole_hz, "droop_v_per_s": pump["leak_a"] / capacitance, "midpoint_offset_s": offset,
        **(noise_terms(stages, isf, transitions, vdd) if noise else {}),
    })
    draft["notes"] = {
        **{name: note for name, (_, note) in TAKEN.items()},
        "midpoint_offset_s": f"phase 2 against the middle of phases 0 and 4 on the line plateaus of band {band}, "
                             "interpolated to D = T, trim codes 0",
        "bias_pole_hz": f"one pole with the mean group delay of vcn ({tau_n * 1e9:.1f} ns) and vcp "
                        f"({tau_p * 1e9:.1f} ns) behind vctrl at {POLE_PROBE_HZ / 1e3:g} kHz, stopped line as the load",
        "droop_v_per_s": "leakage into the filter at the lock control with the pump idle, over the filter capacitance",
        "preset_settle_s": "preset source resistance from two operating points 50 mV either side of lock, times the "
                           "filter capacitance",
        "line_white_s2": "an estimate from .noise of one dcell at its slewing bias points on ideal vcn and vcp, "
                         "weighted by the ISF from charge kicks on a short row without averaging resistors",
        "bias_white_s2_per_hz": "an estimate from the same .noise run on the real bias, less the cell's own noise",
        "pump_white_a2_per_hz": "an estimate from .noise of the pump with up and then dn on, at the lock control",
        "rx_jitter_s": "an estimate from .noise of each stage at mid-swing with an ISF of 1/I over its edge",
        "obuf_jitter_s": "an estimate from .noise of each stage at mid-swing with an ISF of 1/I over its edge",
    }
    return model.parameters_from_dict(draft), record, seconds
