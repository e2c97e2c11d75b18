* dcell: current-starved delay cell with a 2-bit band load
.subckt dcell in out vcn vcp band0 band1 vdd vss

* first stage
XMP1 p1 vcp vdd vdd sg13_lv_pmos w=16u l=0.26u   ; 2x Lmin keeps flicker down, 4x the vcp replica
XMP2 mid in p1 vdd sg13_lv_pmos w=4u l=0.13u      ; switch, wide so the fastest band reaches 500 MHz at ss
XMN2 mid in n1 vss sg13_lv_nmos w=2.5u l=0.13u    ; switch
XMN1 n1 vcn vss vss sg13_lv_nmos w=16u l=0.26u    ; 2x Lmin keeps flicker down, 4x the vcn diode

* second stage
XMP3 p2 vcp vdd vdd sg13_lv_pmos w=16u l=0.26u
XMP4 out mid p2 vdd sg13_lv_pmos w=4u l=0.13u
XMN4 out mid n2 vss sg13_lv_nmos w=2.5u l=0.13u
XMN3 n2 vcn vss vss sg13_lv_nmos w=16u l=0.26u

* balance load
* The phase node carries two taps, its wire and the averaging resistors, which the
* internal node lacks. Without this load the cell's rising delay ran about 20 ps
* longer than its falling delay, and the duty fell by 6% along the line.
XBL1 vdd mid vdd vdd sg13_lv_pmos w=5u l=0.13u ng=5   ; five tap inputs, 1u a finger
XBL2 vss mid vss vss sg13_lv_nmos w=2.5u l=0.13u ng=5 ; five tap inputs, 0.5u a finger

* band select
* A band bit drives the channel side of its NMOS caps low and of its PMOS caps high, so a
* selected cap inverts and a deselected one cannot. No cap node is ever left floating.
XBP0 x0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; only holds the NMOS caps off
XBN0 x0 band0 vss vss sg13_lv_nmos w=4u l=0.13u   ; carries the channel current of the 1x NMOS caps
XYP0 y0 x0 vdd vdd sg13_lv_pmos w=4u l=0.13u      ; carries the channel current of the 1x PMOS caps
XYN0 y0 x0 vss vss sg13_lv_nmos w=1u l=0.13u
XBP1 x1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN1 x1 band1 vss vss sg13_lv_nmos w=8u l=0.13u   ; twice the 1x drive for the 2.5x caps
XYP1 y1 x1 vdd vdd sg13_lv_pmos w=8u l=0.13u
XYN1 y1 x1 vss vss sg13_lv_nmos w=1u l=0.13u

* band load
* Half of each cap is NMOS and half PMOS. An NMOS cap alone holds more charge above its
* threshold than below it, which made band 3 fall faster than it rose. The caps are long and
* narrow, because a selected cap adds its whole gate area while a deselected one still loads
* the node with its overlap, which follows the width and slows the fastest band.
XCA1 x0 mid x0 vss sg13_lv_nmos w=0.64u l=1u      ; 1x band cap, NMOS half
XCA2 y0 mid y0 vdd sg13_lv_pmos w=0.64u l=1u      ; 1x band cap, PMOS half
XCB1 x1 mid x1 vss sg13_lv_nmos w=1.6u l=1u       ; 2.5x band cap, so the slowest band reaches 300 MHz at ff and 105 C
XCB2 y1 mid y1 vdd sg13_lv_pmos w=1.6u l=1u
XCA3 x0 out x0 vss sg13_lv_nmos w=0.64u l=1u
XCA4 y0 out y0 vdd sg13_lv_pmos w=0.64u l=1u
XCB3 x1 out x1 vss sg13_lv_nmos w=1.6u l=1u
XCB4 y1 out y1 vdd sg13_lv_pmos w=1.6u l=1u
.ends
