"""Both-on time of the PFD at zero phase error."""

import re

from whitap import model
from whitap.decks import PERIOD_S, instance
from whitap.sim import SimulationFailed, run_deck


def pfd_overlap(folder, vdd, cycles=3):
    """up and dn both high at zero phase error, pfd driven as in the pfd and cp bench, each
    output loaded by the pump's input gate."""
    nets = {"ph0a": "ph0a", "ph32a": "ph32a", "ph0": "ph0", "ph17": "ph17", "ph32": "ph32", "ph_early": "ph_early",
            "arm": "vdd",
            "up": "up", "dn": "dn", "lead": "lead", "lag": "lag", "vdd": "vdd", "vss": "0"}
    half = PERIOD_S / 2
    sources = []
    arming = PERIOD_S + model.ARM_TAP * PERIOD_S
    early = PERIOD_S - model.EARLY_TAP * PERIOD_S
    for name, delay in (("0a", PERIOD_S), ("32a", PERIOD_S), ("0", PERIOD_S), ("32", PERIOD_S), ("17", arming),
                        ("_early", early)):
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
