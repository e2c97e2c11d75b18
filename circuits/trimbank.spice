* Whitap trim bank: 2-bit binary tristate inverters beside the midpoint driver
.subckt trimbank in out code0 code1 vdd vss

* enable complements
XP0 code0b code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XN0 code0b code0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XP1 code1b code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XN1 code1b code1 vss vss sg13_lv_nmos w=0.15u l=0.13u

* 1x unit
XPU0 pu0 in vdd vdd sg13_lv_pmos w=0.3u l=0.5u      ; long and narrow, one trim step is a few ps
XPE0 out code0b pu0 vdd sg13_lv_pmos w=0.3u l=0.13u
XNE0 out code0 nd0 vss sg13_lv_nmos w=0.15u l=0.13u
XND0 nd0 in vss vss sg13_lv_nmos w=0.15u l=0.5u

* 2x unit
XPU1 pu1 in vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XPU2 pu1 in vdd vdd sg13_lv_pmos w=0.3u l=0.5u      ; two 1x devices, so the steps stay binary
XPE1 out code1b pu1 vdd sg13_lv_pmos w=0.6u l=0.13u
XNE1 out code1 nd1 vss sg13_lv_nmos w=0.3u l=0.13u
XND1 nd1 in vss vss sg13_lv_nmos w=0.15u l=0.5u
XND2 nd1 in vss vss sg13_lv_nmos w=0.15u l=0.5u

* off-state clamps
* A unit that is switched off would leave its stack node floating, so a small device
* holds that node at its rail whenever the bit is 0.
XPC0 pu0 code0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XNC0 nd0 code0b vss vss sg13_lv_nmos w=0.15u l=0.13u
XPC1 pu1 code1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XNC1 nd1 code1b vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends trimbank
