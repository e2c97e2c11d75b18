* spc_dev: spacing comparator, 16-cycle decisions with phase 2 moved by 0, +-2 and +-5 ps

.param shift=0
.param period=2.5n
.param start=1n
.param pd_level=0

* supplies
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* phase drivers, 60 ps edges behind an inverter like the sense buffers
Vs0 s0 0 PULSE({vdd} 0 {start} 60p 60p {period/2-60p} {period})
Vs2 s2 0 PULSE({vdd} 0 {start+period/16+shift} 60p 60p {period/2-60p} {period})
Vs4 s4 0 PULSE({vdd} 0 {start+period/8} 60p 60p {period/2-60p} {period})
XMp0 ph0 s0 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1
XMn0 ph0 s0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMp2 ph2 s2 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1
XMn2 ph2 s2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMp4 ph4 s4 vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1
XMn4 ph4 s4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* controls from the logic: release at 5 ns, the window runs from the ph0 fall at 7.25 ns
* to 47.25 ns, strobe at 48 ns, and in the last run pd and reset from 60 ns
Vrst spc_rst 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 60n 0 60.1n {pd_level})
Vstrobe spc_strobe 0 PWL(0 0 48n 0 48.1n {vdd})
Vpd pd 0 PWL(0 0 60n 0 60.1n {pd_level})
Xdut ph0 ph2 ph4 spc_rst spc_strobe spc_out pd vdd 0 spc
XCout spc_out 0 cparasitic c=5f

.control
set num_threads=1
option method=trap klu

alterparam shift=0
reset
tran 20p 50n
meas tran va find v(xdut.cap_a) at=47.8n
meas tran vb find v(xdut.cap_b) at=47.8n
meas tran out find v(spc_out) at=49.5n
let spread = (va - vb)*1e3
let decision = out gt 0.6
set spread_0 = "$&spread"
set decision_0 = "$&decision"
meas tran supply avg i(Vdd) from=10n to=45n
meas tran rail find v(vdd) at=30n
let power = -supply*rail*1e3
set power = "$&power"

alterparam shift=5p
reset
tran 20p 50n
meas tran va find v(xdut.cap_a) at=47.8n
meas tran vb find v(xdut.cap_b) at=47.8n
meas tran out find v(spc_out) at=49.5n
let spread = (va - vb)*1e3
let decision = out gt 0.6
set spread_p5 = "$&spread"
set decision_p5 = "$&decision"

alterparam shift=-5p
reset
tran 20p 50n
meas tran va find v(xdut.cap_a) at=47.8n
meas tran vb find v(xdut.cap_b) at=47.8n
meas tran out find v(spc_out) at=49.5n
let spread = (va - vb)*1e3
let decision = out gt 0.6
set spread_m5 = "$&spread"
set decision_m5 = "$&decision"

alterparam shift=2p
reset
tran 20p 50n
meas tran va find v(xdut.cap_a) at=47.8n
meas tran vb find v(xdut.cap_b) at=47.8n
meas tran out find v(spc_out) at=49.5n
let spread = (va - vb)*1e3
let decision = out gt 0.6
set spread_p2 = "$&spread"
set decision_p2 = "$&decision"

alterparam shift=-2p
reset
tran 20p 50n
meas tran va find v(xdut.cap_a) at=47.8n
meas tran vb find v(xdut.cap_b) at=47.8n
meas tran out find v(spc_out) at=49.5n
let spread = (va - vb)*1e3
let decision = out gt 0.6
set spread_m2 = "$&spread"
set decision_m2 = "$&decision"

* powered down after a decision, phases still running
alterparam shift=0
alterparam pd_level={vdd}
reset
tran 20p 80n
meas tran pd_supply avg i(Vdd) from=70n to=80n
let pd_ua = -pd_supply*1e6
set pd_ua = "$&pd_ua"

* the interval difference is twice the shift, 20 ps between the two 5 ps runs
let gain = ($spread_p5 - $spread_m5)/20
* offset as an interval difference, and as the phase 2 shift that the calibration would leave
let offset = $spread_0/gain
let half = -offset/2
echo "decision_0 = $decision_0"
echo "decision_p5 = $decision_p5"
echo "decision_m5 = $decision_m5"
echo "decision_p2 = $decision_p2"
echo "decision_m2 = $decision_m2"
echo "gain_mv_per_ps = $&gain"
echo "offset_ps = $&offset"
echo "offset_phase2_ps = $&half"
echo "power_mw = $power"
echo "pd_current_ua = $pd_ua"
echo "spread_0_mv = $spread_0"
echo "spread_p5_mv = $spread_p5"
echo "spread_m5_mv = $spread_m5"
echo "spread_p2_mv = $spread_p2"
echo "spread_m2_mv = $spread_m2"
.endc

.end
