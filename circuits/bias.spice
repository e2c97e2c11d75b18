* bias: V-to-I converter and starving bias for the delay line
.subckt bias vctrl vcn vcp ibias pd vdd vss

* pd complement
XPI pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNI pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* V-to-I converter
XMC pg vctrl src vss sg13_lv_nmos w=10u l=1u        ; wide, so gm R is large and I follows vctrl - Vgs
XRC src rs vss rppd w=1u l=15u                    ; about 3.9 kohm, sets the top of the fastest band
XSC rs pdb vss vss sg13_lv_nmos w=10u l=0.13u       ; about 50 ohm, small beside the rppd

* floor current
XMF pg pdb vss vss sg13_lv_nmos w=0.15u l=24u       ; about 1.5 uA, keeps the line moving below turn-on

* PMOS mirror
XMPD pg pg vdd vdd sg13_lv_pmos w=10u l=0.26u       ; 1x diode, short so the pg node stays light
XMPN vcn pg vdd vdd sg13_lv_pmos w=80u l=0.26u ng=8  ; 8x to the vcn diode
XMPI ibias pg vdd vdd sg13_lv_pmos w=10u l=0.26u    ; 1x to the pump

* vcn diode
* The diode carries the cell's own current. Its gm must charge about 4 pF of starving
* gates, and at 2 I the vcn pole sat near 17 MHz, inside the loop's reach.
XMND vcn vcn vss vss sg13_lv_nmos w=16u l=0.26u ng=2  ; same device as the starving NMOS, at 8 I

* vcp replica
XMNR vcp vcn vss vss sg13_lv_nmos w=16u l=0.26u ng=2  ; same device as the vcn diode
XMPR vcp vcp vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2  ; same device as the dcell PMOS starving device

* local decoupling
XCN vss vcn vss vss sg13_lv_nmos w=10u l=1u         ; about 0.15 pF, small so the bias adds little lag inside the loop
XCP vdd vcp vdd vdd sg13_lv_pmos w=10u l=1u         ; about 0.15 pF

* power-down clamps
XPG pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XPN vcn pd vss vss sg13_lv_nmos w=1u l=0.13u
XPP vcp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
