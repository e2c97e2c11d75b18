* pfd, fld and clkmon at one corner

* Each phase input has its own sense-buffer-sized inverter. Phase k of a line
* with delay D rises k x D/32 after phase 0, and the sources are inverted.
.subckt drive in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=2u l=0.13u  ; sense buffer B size
XN out in vss vss sg13_lv_nmos w=1u l=0.13u  ; sense buffer B size
.ends

.param tp=2.5n t0=1n edge=60p
.param high50={0.50*tp-edge} high46={0.46*tp-edge} high54={0.54*tp-edge}
.param late={1.5*tp}

Vsupply vdd 0 {vdd}
Varm arm 0 PWL(0 0 4n 0 4.06n {vdd})
Vacq acq 0 PWL(0 0 4n 0 4.06n {vdd})
Vlow low 0 0

* phase 0 and the early tap a quarter period ahead of it, shared by the 50% cases
Vph0 s0 0 PULSE({vdd} 0 {t0} {edge} {edge} {high50} {tp})
Vphm8 sm8 0 PULSE({vdd} 0 {t0-tp/4} {edge} {edge} {high50} {tp})

* pfd, phase 32 early by 100 ps
Vearly16 searly16 0 PULSE({vdd} 0 {t0+(tp-100p)/2} {edge} {edge} {high50} {tp})
Vearly32 searly32 0 PULSE({vdd} 0 {t0+tp-100p} {edge} {edge} {high50} {tp})
Xearly0a s0 early0a vdd 0 drive
Xearly0b s0 early0b vdd 0 drive
Xearly16 searly16 early16 vdd 0 drive
Xearly32a searly32 early32a vdd 0 drive
Xearly32b searly32 early32b vdd 0 drive
Xearlym8 sm8 earlym8 vdd 0 drive
Xpfd_early early0a early32a early0b early16 early32b earlym8 arm up_early dn_early lead_early lag_early vdd 0 pfd

* pfd, aligned, with the fld and clkmon sharing its phase 0 B buffer
Valigned16 saligned16 0 PULSE({vdd} 0 {t0+tp/2} {edge} {edge} {high50} {tp})
Valigned32 saligned32 0 PULSE({vdd} 0 {t0+tp} {edge} {edge} {high50} {tp})
Xaligned0a s0 aligned0a vdd 0 drive
Xaligned0b s0 aligned0b vdd 0 drive
Xaligned16 saligned16 aligned16 vdd 0 drive
Xaligned32a saligned32 aligned32a vdd 0 drive
Xaligned32b saligned32 aligned32b vdd 0 drive
Xalignedm8 sm8 alignedm8 vdd 0 drive
Vpfd_supply vdd vdd_pfd 0
Xpfd_aligned aligned0a aligned32a aligned0b aligned16 aligned32b alignedm8 arm up_aligned dn_aligned lead_aligned lag_aligned vdd_pfd 0 pfd

* pfd, phase 32 late by 100 ps
Vlate16 slate16 0 PULSE({vdd} 0 {t0+(tp+100p)/2} {edge} {edge} {high50} {tp})
Vlate32 slate32 0 PULSE({vdd} 0 {t0+tp+100p} {edge} {edge} {high50} {tp})
Xlate0a s0 late0a vdd 0 drive
Xlate0b s0 late0b vdd 0 drive
Xlate16 slate16 late16 vdd 0 drive
Xlate32a slate32 late32a vdd 0 drive
Xlate32b slate32 late32b vdd 0 drive
Xlatem8 sm8 latem8 vdd 0 drive
Xpfd_late late0a late32a late0b late16 late32b latem8 arm up_late dn_late lead_late lag_late vdd 0 pfd

* fld in lock at 50% duty, and clkmon
Vlock4 slock4 0 PULSE({vdd} 0 {t0+4*tp/32} {edge} {edge} {high50} {tp})
Vlock14 slock14 0 PULSE({vdd} 0 {t0+14*tp/32} {edge} {edge} {high50} {tp})
Xlock4 slock4 lock4 vdd 0 drive
Xlock14 slock14 lock14 vdd 0 drive
Vfld_supply vdd vdd_fld 0
Xfld_lock aligned0b lock4 lock14 acq slow_lock up_acq_lock vdd_fld 0 fld
Vclkmon_supply vdd vdd_clkmon 0
Xclkmon aligned0b ph0_alive vdd_clkmon 0 clkmon

* fld in lock at 46% and 54% duty
V46ph0 s46ph0 0 PULSE({vdd} 0 {t0} {edge} {edge} {high46} {tp})
V46ph4 s46ph4 0 PULSE({vdd} 0 {t0+4*tp/32} {edge} {edge} {high46} {tp})
V46ph14 s46ph14 0 PULSE({vdd} 0 {t0+14*tp/32} {edge} {edge} {high46} {tp})
X46ph0 s46ph0 duty46ph0 vdd 0 drive
X46ph4 s46ph4 duty46ph4 vdd 0 drive
X46ph14 s46ph14 duty46ph14 vdd 0 drive
Xfld_46 duty46ph0 duty46ph4 duty46ph14 acq slow_46 up_acq_46 vdd 0 fld
V54ph0 s54ph0 0 PULSE({vdd} 0 {t0} {edge} {edge} {high54} {tp})
V54ph4 s54ph4 0 PULSE({vdd} 0 {t0+4*tp/32} {edge} {edge} {high54} {tp})
V54ph14 s54ph14 0 PULSE({vdd} 0 {t0+14*tp/32} {edge} {edge} {high54} {tp})
X54ph0 s54ph0 duty54ph0 vdd 0 drive
X54ph4 s54ph4 duty54ph4 vdd 0 drive
X54ph14 s54ph14 duty54ph14 vdd 0 drive
Xfld_54 duty54ph0 duty54ph4 duty54ph14 acq slow_54 up_acq_54 vdd 0 fld

* fld with D = 1.5 T
Vslow0 sslow0 0 PULSE({vdd} 0 {t0} {edge} {edge} {high50} {tp})
Vslow4 sslow4 0 PULSE({vdd} 0 {t0+4*late/32} {edge} {edge} {high50} {tp})
Vslow14 sslow14 0 PULSE({vdd} 0 {t0+14*late/32} {edge} {edge} {high50} {tp})
Xslow0 sslow0 long0 vdd 0 drive
Xslow4 sslow4 long4 vdd 0 drive
Xslow14 sslow14 long14 vdd 0 drive
Xfld_long long0 long4 long14 acq slow_long up_acq_long vdd 0 fld

* next stages: pump input gates and logic synchronisers
Xpump_early pump_early up_early up_acq_lock vdd 0 sg13g2_or2_1
Xpump_early_dn pump_early_dn dn_early low vdd 0 sg13g2_or2_1
Xpump_aligned pump_aligned up_aligned up_acq_46 vdd 0 sg13g2_or2_1
Xpump_aligned_dn pump_aligned_dn dn_aligned low vdd 0 sg13g2_or2_1
Xpump_late pump_late up_late up_acq_54 vdd 0 sg13g2_or2_1
Xpump_late_dn pump_late_dn dn_late low vdd 0 sg13g2_or2_1
Xpump_long pump_long up_acq_long low vdd 0 sg13g2_or2_1
Xsync1 q1 qn1 low lead_early vdd vdd 0 sg13g2_dfrbp_1
Xsync2 q2 qn2 low lag_early vdd vdd 0 sg13g2_dfrbp_1
Xsync3 q3 qn3 low lead_aligned vdd vdd 0 sg13g2_dfrbp_1
Xsync4 q4 qn4 low lag_aligned vdd vdd 0 sg13g2_dfrbp_1
Xsync5 q5 qn5 low lead_late vdd vdd 0 sg13g2_dfrbp_1
Xsync6 q6 qn6 low lag_late vdd vdd 0 sg13g2_dfrbp_1
Xsync7 q7 qn7 low slow_lock vdd vdd 0 sg13g2_dfrbp_1
Xsync8 q8 qn8 low slow_46 vdd vdd 0 sg13g2_dfrbp_1
Xsync9 q9 qn9 low slow_54 vdd vdd 0 sg13g2_dfrbp_1
Xsync10 q10 qn10 low slow_long vdd vdd 0 sg13g2_dfrbp_1
Xsync11 q11 qn11 low ph0_alive vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
option method=trap
tran 20p 45n

meas tran supply avg v(vdd) from=1n to=45n
let half = supply/2

* pfd pulses in one settled cycle
meas tran upr when v(up_early)=$&half rise=1 td=12.5n
meas tran upf when v(up_early)=$&half fall=1 td=12.5n
meas tran dnr when v(dn_early)=$&half rise=1 td=12.5n
meas tran dnf when v(dn_early)=$&half fall=1 td=12.5n
let up_ps = (upf - upr)*1e12
let dn_ps = (dnf - dnr)*1e12
let overlap_ps = (min(upf, dnf) - max(upr, dnr))*1e12
echo "up_width_early_ps = $&up_ps"
echo "dn_width_early_ps = $&dn_ps"
echo "overlap_early_ps = $&overlap_ps"

meas tran upr when v(up_aligned)=$&half rise=1 td=12.5n
meas tran upf when v(up_aligned)=$&half fall=1 td=12.5n
meas tran dnr when v(dn_aligned)=$&half rise=1 td=12.5n
meas tran dnf when v(dn_aligned)=$&half fall=1 td=12.5n
let up_ps = (upf - upr)*1e12
let dn_ps = (dnf - dnr)*1e12
let overlap_ps = (min(upf, dnf) - max(upr, dnr))*1e12
echo "up_width_aligned_ps = $&up_ps"
echo "dn_width_aligned_ps = $&dn_ps"
echo "overlap_aligned_ps = $&overlap_ps"

meas tran upr when v(up_late)=$&half rise=1 td=12.5n
meas tran upf when v(up_late)=$&half fall=1 td=12.5n
meas tran dnr when v(dn_late)=$&half rise=1 td=12.5n
meas tran dnf when v(dn_late)=$&half fall=1 td=12.5n
let up_ps = (upf - upr)*1e12
let dn_ps = (dnf - dnr)*1e12
let overlap_ps = (min(upf, dnf) - max(upr, dnr))*1e12
echo "up_width_late_ps = $&up_ps"
echo "dn_width_late_ps = $&dn_ps"
echo "overlap_late_ps = $&overlap_ps"

* lead and lag levels at the end
foreach case early aligned late
  meas tran lead_v find v(lead_$case) at=44.9n
  meas tran lag_v find v(lag_$case) at=44.9n
  let lead_level = floor(lead_v/supply + 0.5)
  let lag_level = floor(lag_v/supply + 0.5)
  echo "lead_$case = $&lead_level"
  echo "lag_$case = $&lag_level"
end

* slow over every cycle after the first sample
foreach case lock 46 54
  meas tran slow_v max v(slow_$case) from=5n to=45n
  let slow_level = floor(slow_v/supply + 0.5)
  echo "slow_max_$case = $&slow_level"
end
meas tran slow_v min v(slow_long) from=5n to=45n
let slow_level = floor(slow_v/supply + 0.5)
echo "slow_min_long = $&slow_level"

* sampler margin in lock at 54% duty
meas tran data_fall when v(xfld_54.data14)=$&half fall=1 td=12.5n
meas tran clock_rise when v(xfld_54.sample_clock)=$&half rise=1 td=data_fall
let margin_ps = (clock_rise - data_fall)*1e12
echo "slow_margin_54_ps = $&margin_ps"

* acquisition pulses
meas tran upr when v(up_acq_long)=$&half rise=1 td=12.5n
meas tran upf when v(up_acq_long)=$&half fall=1 td=upr
meas tran up_lock_v max v(up_acq_lock) from=12.5n to=45n
let up_acq_ps = (upf - upr)*1e12
let stray_up = floor(up_lock_v/supply + 0.5)
echo "up_acq_long_ps = $&up_acq_ps"
echo "up_acq_lock_pulses = $&stray_up"

* clock monitor rate from one half period
meas tran alive_rise when v(ph0_alive)=$&half rise=1
meas tran alive_fall when v(ph0_alive)=$&half fall=1
let alive_mhz = 1e-6/(2*abs(alive_fall - alive_rise))
echo "ph0_alive_mhz = $&alive_mhz"

* supply power over twelve cycles in lock
meas tran pfd_current avg i(vpfd_supply) from=12.5n to=42.5n
meas tran fld_current avg i(vfld_supply) from=12.5n to=42.5n
meas tran clkmon_current avg i(vclkmon_supply) from=12.5n to=42.5n
let pfd_uw = pfd_current*supply*1e6
let fld_uw = fld_current*supply*1e6
let clkmon_uw = clkmon_current*supply*1e6
echo "pfd_power_uw = $&pfd_uw"
echo "fld_power_uw = $&fld_uw"
echo "clkmon_power_uw = $&clkmon_uw"
.endc

.end
