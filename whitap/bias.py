"""DC transfer of the bias and the lag of vcn and vcp behind vctrl."""

import math
from pathlib import Path

import numpy as np

from whitap.decks import echoed
from whitap.lockpoint import sense_loads
from whitap.sim import ROOT, SimulationFailed, read_table, run_deck

POLE_PROBE_HZ = 1e5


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
{sense_loads()}xmatrix iclk0 iclk1 iclk2 iclk3 {taps} p0a p32a p0 p4 p14 p17 p32 pm8 p0m vcn vcp band0 band1 vdd 0 matrix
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
