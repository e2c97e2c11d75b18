"""Pump currents, hold leakage and preset at the filter node, and the filter capacitance."""

import re

from whitap.decks import echoed, instance
from whitap.model import BANDS
from whitap.sim import SimulationFailed, run_deck


def band_levels(vdd, band):
    return vdd * (band & 1), vdd * (band >> 1 & 1)


def pump_deck(vdd, vctrls, lock_v, band):
    """Up and down currents of every band over the window, then leakage and preset at the kept band."""
    nets = {"up": "up", "dn": "dn", "up_acq": "0", "dn_acq": "0", "preset": "preset", "pd": "0",
            "band0": "band0", "band1": "band1", "ibias": "ibias", "vctrl": "vctrl", "vdd": "vdd", "vss": "0"}
    points = " ".join(f"{v:.6g}" for v in vctrls)
    sweeps = ""
    for code in range(BANDS):
        low, high = band_levels(vdd, code)
        sweeps += f"""alter vband0 dc={low}
alter vband1 dc={high}
foreach point {points}
  alter vctrl dc=$point
  alter vup dc={vdd}
  alter vdn dc=0
  op
  let current = i(vctrl)
  echo "up {code} $point $&current"
  alter vup dc=0
  alter vdn dc={vdd}
  op
  let current = -i(vctrl)
  echo "dn {code} $point $&current"
end
"""
    low, high = band_levels(vdd, band)
    return f"""
vdd vdd 0 {vdd}
xbias vctrl vcn vcp ibias 0 vdd 0 bias
{instance("xcp", "cp", nets, optional=("dn_acq",))}xlf vctrl 0 lf
vctrl vctrl 0 {lock_v:.6g}
vup up 0 0
vdn dn 0 0
vpreset preset 0 0
vband0 band0 0 0
vband1 band1 0 0
.control
set num_threads=1
option klu
{sweeps}alter vband0 dc={low}
alter vband1 dc={high}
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
    """Currents of each band from the pump deck's log: i(vctrl) is what the circuit pushes into the
    node, so the filter would charge at i / C."""
    rows = re.findall(r"(?m)^(up|dn) (\d) (\S+) (\S+)$", text)
    found = {}
    for kind in ("up", "dn"):
        tables = [[float(value) for name, code, _, value in rows if name == kind and int(code) == band]
                  for band in range(BANDS)]
        short = [band for band, table in enumerate(tables) if len(table) != count]
        if short:
            raise SimulationFailed(f"pump: band {short[0]} has {len(tables[short[0]])} {kind} currents in the log, "
                                   f"expected {count}")
        found[f"{kind}_a"] = tables
    if min(value for kind in ("up_a", "dn_a") for table in found[kind] for value in table) <= 0:
        raise SimulationFailed("pump: a current has the wrong sign")
    values = echoed(text, ["leak_a", "preset_low_a", "preset_high_a"])
    resistance = 0.1 / abs(values["preset_low_a"] - values["preset_high_a"])
    return {**found, "leak_a": values["leak_a"], "preset_ohm": resistance}


def pump_and_hold(folder, vdd, vctrls, lock_v, band):
    """Up and down currents of every band over the window, and hold leakage and the preset's source
    resistance at the kept band's lock control."""
    return read_pump_log(run_deck(folder, "pump", pump_deck(vdd, vctrls, lock_v, band)), len(vctrls))


# filter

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
