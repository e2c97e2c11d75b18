* dcell: current-starved delay cell with a 2-bit band load
.subckt dcell in out vcn vcp band0 band1 vdd vss

* first stage
XMP1 p1 vcp vdd vdd sg13_lv_pmos w=10u l=0.26u   ; 2x Lmin keeps flicker down, matched to the vcp replica
XMP2 mid in p1 vdd sg13_lv_pmos w=2u l=0.13u      ; switch only, never limits the starved current
XMN2 mid in n1 vss sg13_lv_nmos w=1u l=0.13u      ; switch only
XMN1 n1 vcn vss vss sg13_lv_nmos w=10u l=0.26u    ; 2x Lmin keeps flicker down, matched to the vcn diode

* second stage
XMP3 p2 vcp vdd vdd sg13_lv_pmos w=10u l=0.26u   ; 2x Lmin keeps flicker down
XMP4 out mid p2 vdd sg13_lv_pmos w=2u l=0.13u     ; switch only
XMN4 out mid n2 vss sg13_lv_nmos w=1u l=0.13u     ; switch only
XMN3 n2 vcn vss vss sg13_lv_nmos w=10u l=0.26u    ; 2x Lmin keeps flicker down

* band select
* Each band bit drives the channel side of its load caps through an inverter. A selected cap sees
* vss and inverts, a deselected one sees vdd and cannot, and no cap node is ever left floating.
XBP0 x0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; only holds a deselected cap at vdd
XBN0 x0 band0 vss vss sg13_lv_nmos w=4u l=0.13u   ; carries the channel current of two 1x caps
XBP1 x1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN1 x1 band1 vss vss sg13_lv_nmos w=8u l=0.13u   ; twice the 1x pull-down for the 2x caps

* band load
* The fixed part of the load is the next stage and the parasitics, so band 0 stays fast.
XCA1 x0 mid x0 vss sg13_lv_nmos w=2u l=0.5u       ; 1x band cap
XCB1 x1 mid x1 vss sg13_lv_nmos w=4u l=0.5u       ; 2x band cap
XCA2 x0 out x0 vss sg13_lv_nmos w=2u l=0.5u
XCB2 x1 out x1 vss sg13_lv_nmos w=4u l=0.5u
.ends
