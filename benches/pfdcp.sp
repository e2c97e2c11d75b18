* pfd and cp at zero phase error, with pump currents over the control window

.param period=2.5n edge=60p half={period/2}

* phase sources, each through a 2u/1u inverter
.subckt pfdcp_drive in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends pfdcp_drive

Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Varm arm 0 {vdd}
Vpd pd 0 0
Vacq acq 0 0

* phase 32 is phase 0 one period later, so in lock both see the same edges
V0a s0a 0 PULSE({vdd} 0 {period} {edge} {edge} {half-edge} {period})
V32a s32a 0 PULSE({vdd} 0 {period} {edge} {edge} {half-edge} {period})
V0 s0 0 PULSE({vdd} 0 {period} {edge} {edge} {half-edge} {period})
V32 s32 0 PULSE({vdd} 0 {period} {edge} {edge} {half-edge} {period})
V17 s17 0 PULSE({vdd} 0 {period+0.53125*period} {edge} {edge} {half-edge} {period})
Vearly searly 0 PULSE({vdd} 0 {period-0.25*period} {edge} {edge} {half-edge} {period})
XD0a s0a ph0a vdd 0 pfdcp_drive
XD32a s32a ph32a vdd 0 pfdcp_drive
XD0 s0 ph0 vdd 0 pfdcp_drive
XD32 s32 ph32 vdd 0 pfdcp_drive
XD17 s17 ph17 vdd 0 pfdcp_drive
XDearly searly ph_early vdd 0 pfdcp_drive

* detector, pump and filter
* Vpreset holds vctrl at mid-window for the first 20 ns. Vsense carries the filter current for the charge figure.
* Both pumps run at band 0, the highest current for their ibias.
Vpreset preset 0 PULSE({vdd} 0 20n {edge} {edge} 1 2)
Ibias vdd ibias 40u
XPFD ph0a ph32a ph0 ph17 ph32 ph_early arm up dn lead lag vdd 0 pfd
XCP up dn acq preset pd 0 0 ibias vctrl vdd 0 cp
Vsense vctrl vfilter 0
XLF vfilter 0 lf

* logic synchroniser inputs on lead and lag
XLLEAD lead_n lead vdd 0 sg13g2_inv_1
XLLAG lag_n lag vdd 0 sg13g2_inv_1

* static pump for the current figures
Istatic vdd sbias 40u
Vsup sup 0 0
Vsdn sdn 0 0
Vsctrl sctrl 0 {vdd/2}
XSTATIC sup sdn acq acq pd 0 0 sbias sctrl vdd 0 cp

.control
set num_threads=1
option method=trap

* pump currents at the ends and middle of the window
* Values are carried between analyses in shell variables, because each op opens a new plot.
* The middle of the window goes last so that its current is still at hand for the transient.
op
let vddv = v(vdd)
let vlow = 0.35
let vmid = vddv/2
let vhigh = vddv - 0.35
set vddv = "$&vddv"
set vlow = "$&vlow"
set vmid = "$&vmid"
set vhigh = "$&vhigh"
foreach vpoint $vlow $vhigh $vmid
  alter vsctrl $vpoint
  alter vsup $vddv
  alter vsdn 0
  op
  let iup = i(vsctrl)
  set iup = "$&iup"
  alter vsup 0
  alter vsdn $vddv
  op
  let iup = $iup
  let idn = -i(vsctrl)
  let icp_up_ua = iup*1e6
  let icp_dn_ua = idn*1e6
  let mismatch_pct = 200*abs(iup - idn)/(iup + idn)
  echo "vctrl_v = $vpoint"
  echo "icp_up_ua = $&icp_up_ua"
  echo "icp_dn_ua = $&icp_dn_ua"
  echo "mismatch_pct = $&mismatch_pct"
end
let icp_mid = (iup + idn)/2
set icp_mid = "$&icp_mid"
alter vsdn 0
alter vsctrl $vmid

* transient from the preset, charge over the last 16 cycles, overlap in the cycle after 59.5 ns
tran 12.5p 72.5n
meas tran up_rise when v(up)=v(half) rise=1 td=59.5n
meas tran dn_rise when v(dn)=v(half) rise=1 td=59.5n
meas tran up_fall when v(up)=v(half) fall=1 td=59.5n
meas tran dn_fall when v(dn)=v(half) fall=1 td=59.5n
meas tran charge integ i(vsense) from=32.5n to=72.5n
meas tran vctrl_end find v(vctrl) at=72n
let first_fall = up_fall
if dn_fall < up_fall
  let first_fall = dn_fall
end
let last_rise = up_rise
if dn_rise > up_rise
  let last_rise = dn_rise
end
let overlap_ps = (first_fall - last_rise)*1e12
let net_charge_fc = charge/16*1e15
let icp_mid = $icp_mid
let spe_equiv_ps = abs(charge/16/icp_mid)*1e12
echo "overlap_ps = $&overlap_ps"
echo "net_charge_fc = $&net_charge_fc"
echo "spe_equiv_ps = $&spe_equiv_ps"
echo "vctrl_end_v = $&vctrl_end"
.endc
.end
