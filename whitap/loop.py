"""Closed-loop lock of the whole transistor DLL, after the block runs that set its loop gain."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from whitap import spacing
from whitap.sim import ROOT, SimulationFailed, read_table, rising_edges, run_deck

PERIOD_S = 2.5e-9
RUN_S = 300e-9
RELEASE_S = 10e-9
SETTLED_CYCLES = 20
LOCK_BAND_S = 10e-12
START_ERROR_S = 250e-12
BANDS = [0, 1, 2, 3]
PLATEAU_S = 5 * PERIOD_S


def line_delays(time_s, start, stop, level):
    """The 8-cell delay for each edge pair, paired by count from the start of the run."""
    first, last = rising_edges(time_s, start, level), rising_edges(time_s, stop, level)
    count = min(len(first), len(last))
    if count < 2:
        raise SimulationFailed("the line passed fewer than two edges")
    return first[:count], last[:count] - first[:count]


# shared deck parts

def stimulus(vdd):
    return (f"vdd vdd 0 {vdd}\n"
            f"vclk clk_src 0 pulse(0 {vdd} 0 60p 60p {PERIOD_S / 2 - 60e-12:.4g} {PERIOD_S:.4g})\n"
            "rclk clk_src clk_pin 50\n"
            "cpad clk_pin 0 50f\n")


def line_deck(vdd, band_wave, vctrl_wave, stop_s):
    taps = " ".join(f"mtap{k}" for k in range(32))
    return f"""
.include "{ROOT / 'circuits/interp.spice'}"
.include "{ROOT / 'circuits/matrix.spice'}"
{stimulus(vdd)}
xrx clk_pin clk vdd 0 rx
xinterp clk iclk0 iclk1 iclk2 iclk3 0 0 0 0 vcn vcp band0 band1 vdd 0 interp
xmatrix iclk0 iclk1 iclk2 iclk3 {taps} p0a p32a p0 p2 p4 p14 p16 p32 vcn vcp band0 band1 vdd 0 matrix
xbias vctrl vcn vcp ibias 0 vdd 0 bias
vsink ibias 0 0.5
vctrl vctrl 0 pwl({vctrl_wave})
vband0 band0 0 pwl({band_wave[0]})
vband1 band1 0 pwl({band_wave[1]})
.control
option method=trap
tran 50p {stop_s:.4g}
wrdata line.txt v(p0) v(p32)
.endc
"""


def plateaus(values, length_s):
    points = []
    for index, value in enumerate(values):
        points += [f"{index * length_s + (100e-12 if index else 0):.4g} {value:.4g}", f"{(index + 1) * length_s:.4g} {value:.4g}"]
    return " ".join(points)


def plateau_delays(folder, name, vdd, bands, vctrls):
    """Line delay at the end of each plateau of (band, vctrl); NaN where the line is too slow to finish a pair."""
    band_wave = [plateaus([vdd * ((band >> bit) & 1) for band in bands], PLATEAU_S) for bit in (0, 1)]
    run_deck(folder, name, line_deck(vdd, band_wave, plateaus(vctrls, PLATEAU_S), PLATEAU_S * len(bands)))
    time_s, waves = read_table(folder / "line.txt", 2)
    (folder / "line.txt").rename(folder / f"{name}.txt")
    starts, delays = line_delays(time_s, waves[:, 0], waves[:, 1], vdd / 2)
    found = []
    for index in range(len(bands)):
        begin, end = index * PLATEAU_S, (index + 1) * PLATEAU_S
        inside = np.flatnonzero((starts > begin + 2 * PERIOD_S) & (starts + delays < end))
        found.append(float(delays[inside[-1]]) if inside.size else np.nan)
    return found


# block figures

def pick_band(delays_s):
    """The band to start the loop run in, from the line delays at the preset.

    The nearest band on the fast side that still starts START_ERROR_S or more from lock is taken
    first, because a line that is fast at the preset locks below it and the floor current always
    allows that. Failing that, the band nearest lock is taken, and the run shows the smaller error.
    """
    delays = np.asarray(delays_s, dtype=float)
    errors = np.abs(delays - PERIOD_S)
    usable = errors <= 0.45 * PERIOD_S
    fast = np.flatnonzero(usable & (delays < PERIOD_S) & (errors >= START_ERROR_S))
    if fast.size:
        return int(fast[np.argmin(errors[fast])])
    if usable.any():
        return int(np.nanargmin(np.where(usable, errors, np.nan)))
    raise SimulationFailed(f"no band starts within {0.45 * PERIOD_S * 1e12:.0f} ps of lock at the preset: "
                           f"delays {np.round(delays * 1e12)} ps")


def choose_band(folder, vdd):
    delays = plateau_delays(folder, "bands", vdd, BANDS, [vdd / 2] * len(BANDS))
    band = pick_band(delays)
    return band, delays[band]


def line_gain(folder, vdd, band, preset_delay):
    """Control voltage at lock and the line gain there, from plateaus stepping away from the preset."""
    step = 0.05 if preset_delay > PERIOD_S else -0.05
    vctrls = [vdd / 2 + step * k for k in range(1, 6)]
    vctrls = [v for v in vctrls if 0.35 <= v <= vdd - 0.35]
    delays = plateau_delays(folder, "gain", vdd, [band] * len(vctrls), vctrls)
    v, d = np.array([vdd / 2, *vctrls]), np.array([preset_delay, *delays])
    order = np.argsort(v)
    v, d = v[order], d[order]
    if np.isnan(d).any():
        raise SimulationFailed(f"band {band}: the line finished no edge pair at {v[np.isnan(d)]} V")
    if not (np.all(np.diff(d) < 0) and d[0] > PERIOD_S > d[-1]):
        raise SimulationFailed(f"band {band} does not reach one period from the preset: delays {np.round(d * 1e12)} ps at {v} V")
    lock_v = float(np.interp(PERIOD_S, d[::-1], v[::-1]))
    k = int(np.flatnonzero(d < PERIOD_S)[0])
    near = slice(max(k - 2, 0), min(k + 2, len(v)))
    fit = np.polyfit(v[near], d[near], min(2, len(v[near]) - 1))
    kdl = float(np.polyval(np.polyder(fit), lock_v))
    return lock_v, kdl


def pump_currents(folder, vdd, lock_v):
    body = f"""
vdd vdd 0 {vdd}
xbias vctrl vcn vcp ibias 0 vdd 0 bias
xcp up dn 0 0 0 0 ibias vctrl vdd 0 cp
vctrl vctrl 0 {lock_v:.4f}
vup up 0 {vdd}
vdn dn 0 0
.control
op
let icp_up = i(vctrl)
echo "pump_up_a = $&icp_up"
alter vup dc=0
alter vdn dc={vdd}
op
let icp_dn = -i(vctrl)
echo "pump_dn_a = $&icp_dn"
.endc
"""
    text = run_deck(folder, "pump", body)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(pump_\w+) = (\S+)", text)}
    if set(values) != {"pump_up_a", "pump_dn_a"}:
        raise SimulationFailed("pump: currents not printed")
    return values["pump_up_a"], values["pump_dn_a"]


def filter_capacitance(folder):
    body = """
xlf vctrl 0 lf
iload 0 vctrl pulse(0 10u 1n 10p 10p 10n 100n)
.control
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


def pfd_overlap(folder):
    """The pfd and cp bench, run on this corner's netlist."""
    lines = (ROOT / "benches/pfdcp.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    text = run_deck(folder, "pfdcp", body)
    match = re.search(r"(?m)^overlap_ps\s*=\s*(\S+)", text)
    if not match:
        raise SimulationFailed("pfdcp: overlap_ps not printed")
    return float(match.group(1))


# closed loop

def loop_deck(vdd, band):
    core_ports = ("clk_pin clk_out band0 band1 preset 0 arm 0 0 0 0 0 0 0 0 0 0 0 vdd 0 "
                  "lead lag slow spc_out ph0_alive vdd 0")
    phases = " ".join(f"v(xcore.xmatrix.ph{k})" for k in range(33))
    ramp = f"{RELEASE_S:.4g} {{level}} {RELEASE_S + 100e-12:.4g} {{other}}"
    return f"""
.include "{ROOT / 'circuits/interp.spice'}"
.include "{ROOT / 'circuits/matrix.spice'}"
.include "{ROOT / 'circuits/dll_core.spice'}"
{stimulus(vdd)}
xcore {core_ports} dll_core
cload clk_out 0 100f
vband0 band0 0 {vdd * (band & 1)}
vband1 band1 0 {vdd * (band >> 1)}
vpreset preset 0 pwl(0 {vdd} {ramp.format(level=vdd, other=0)})
varm arm 0 pwl(0 0 {ramp.format(level=0, other=vdd)})
.control
option method=trap
tran 50p {RUN_S:.4g}
wrdata loop.txt v(xcore.vctrl) v(xcore.p0a) v(xcore.p32a) {phases} i(vdd)
.endc
"""


def transistor_count(paths):
    """Flattened count of kit MOS devices under dll_core."""
    subckts, current = {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
        for line in text.splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                # ngspice keeps the first definition of a name and ignores the rest
                current = None if words[1].lower() in subckts else subckts.setdefault(words[1].lower(), [])
            elif head.startswith(".ends"):
                current = None
            elif current is not None and head.startswith("x"):
                names = [word.lower() for word in words[1:] if "=" not in word]
                if names:
                    current.append(names[-1])

    def count(name):
        if name.startswith("sg13_lv_"):
            return 1
        return sum(count(child) for child in subckts.get(name, []))

    return count("dll_core")


def phase_errors(time_s, waves, vdd):
    """Phase 32 of each cycle against phase 0 of the next, on the line's own nodes."""
    ph0 = rising_edges(time_s, waves[:, 3], vdd / 2)
    ph32 = rising_edges(time_s, waves[:, 3 + 32], vdd / 2)
    count = min(len(ph32), len(ph0) - 1)
    if count < SETTLED_CYCLES + 2:
        raise SimulationFailed(f"loop: only {count} compared edges")
    return ph0[1:count + 1], ph32[:count] - ph0[1:count + 1]


def lock_figures(time_s, waves, vdd):
    edge_s, error_s = phase_errors(time_s, waves, vdd)
    after = np.flatnonzero(edge_s > RELEASE_S + PERIOD_S)
    final = float(np.mean(error_s[-SETTLED_CYCLES:]))
    outside = np.flatnonzero(np.abs(error_s - final) > LOCK_BAND_S)
    if not outside.size:
        locked_at = edge_s[0]
    elif outside[-1] + 1 < len(edge_s):
        locked_at = edge_s[outside[-1] + 1]
    else:
        locked_at = time_s[-1]
    return {
        "start_error_ps": abs(error_s[after[0]]) * 1e12,
        "lock_ns": (locked_at - RELEASE_S) * 1e9,
        "held_ns": (time_s[-1] - locked_at) * 1e9,
        "spe_ps": abs(final) * 1e12,
        "final_error_ps": final * 1e12,
    }, edge_s, error_s


def tap_skew(time_s, waves, vdd):
    """Delay from phase 32 to its PFD buffer less that from phase 0 to its own, in lock."""
    level = vdd / 2
    paths = []
    for node, buffered in ((3, 1), (35, 2)):
        start, end = rising_edges(time_s, waves[:, node], level), rising_edges(time_s, waves[:, buffered], level)
        start = start[-SETTLED_CYCLES:]
        later = np.searchsorted(end, start)
        later = later[later < len(end)]
        paths.append(np.mean(end[later] - start[:len(later)]))
    return (paths[1] - paths[0]) * 1e12


def untrimmed_spacing(time_s, waves, vdd):
    """Phases 0 to 32 of one late cycle, each edge the one nearest its nominal place."""
    level = vdd / 2
    start = rising_edges(time_s, waves[:, 3], level)[-3]
    edges = []
    for k in range(33):
        rises = rising_edges(time_s, waves[:, 3 + k], level)
        edges.append(rises[np.argmin(np.abs(rises - start - k * PERIOD_S / 32))])
    return spacing.measure(edges)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = {}

    def report(**values):
        for name, value in values.items():
            print(f"{name} = {value:.6g}", flush=True)
        figures.update(values)

    band, preset_delay = choose_band(folder, vdd)
    report(band=band, preset_delay_ps=preset_delay * 1e12)
    lock_v, kdl = line_gain(folder, vdd, band, preset_delay)
    report(lock_vctrl_v=lock_v, kdl_ps_per_mv=kdl * 1e12 / 1e3)
    icp_up, icp_dn = pump_currents(folder, vdd, lock_v)
    capacitance = filter_capacitance(folder)
    report(icp_up_ua=icp_up * 1e6, icp_dn_ua=icp_dn * 1e6,
           pump_mismatch_pct=200 * (icp_up - icp_dn) / (icp_up + icp_dn), filter_pf=capacitance * 1e12,
           beta=0.5 * (icp_up + icp_dn) * abs(kdl) / capacitance)
    report(overlap_ps=pfd_overlap(folder))

    started = time.monotonic()
    run_deck(folder, "loop", loop_deck(vdd, band))
    wall_s = time.monotonic() - started
    time_s, waves = read_table(folder / "loop.txt", 37)
    lock, edge_s, error_s = lock_figures(time_s, waves, vdd)
    settled = time_s >= time_s[-1] - SETTLED_CYCLES * PERIOD_S
    supply_a = -np.trapezoid(waves[settled, 36], time_s[settled]) / (time_s[settled][-1] - time_s[settled][0])
    untrimmed = untrimmed_spacing(time_s, waves, vdd)
    np.savetxt(folder / "lock.csv", np.column_stack([edge_s * 1e9, error_s * 1e12]), delimiter=",",
               header="time_ns,phase_error_ps", comments="")
    report(**lock, power_mw=supply_a * vdd * 1e3, tap_skew_ps=tap_skew(time_s, waves, vdd),
           dnl_untrimmed_lsb=untrimmed.dnl_lsb, inl_untrimmed_lsb=untrimmed.inl_lsb, wall_s=wall_s,
           transistors=transistor_count([os.environ["SIGNOFF_NETLIST"], ROOT / "circuits/interp.spice",
                                         ROOT / "circuits/matrix.spice", ROOT / "circuits/dll_core.spice"]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError) as failure:
        sys.stderr.write(f"loop bench failed: {failure}\n")
        sys.exit(1)
