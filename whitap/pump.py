"""Pump currents, hold leakage and preset at the filter node, and the filter capacitance."""

import re

from whitap.decks import echoed, instance
from whitap.sim import SimulationFailed, run_deck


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
