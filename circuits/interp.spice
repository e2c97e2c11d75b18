* Whitap initial interpolator: row clocks iclk0..3 one LSB apart, trimmed midpoint
.subckt interp clk iclk0 iclk1 iclk2 iclk3 sense_a sense_m sense_b trim_e0 trim_e1 trim_l0 trim_l1 vcn vcp band0 band1 vdd vss

* input buffer
XPI1 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XNI1 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
XPI2 a clkb vdd vdd sg13_lv_pmos w=2u l=0.13u      ; one dcell input
XNI2 a clkb vss vss sg13_lv_nmos w=1u l=0.13u

* reference pair, one cell apart
xd0 a c0 vcn vcp band0 band1 vdd vss dcell
xd1 c0 c1 vcn vcp band0 band1 vdd vss dcell
xl1 c1 vdd vss interp_cellload

* ramps
xda c0 ra vcn vcp band0 band1 vdd vss dcell
xdr c1 rb vcn vcp band0 band1 vdd vss dcell
XCRA vss ra vss vss sg13_lv_nmos w=4u l=0.5u       ; ramp longer than the cell spacing, so the units interpolate
XCRB vss rb vss vss sg13_lv_nmos w=4u l=0.5u

* end drivers, two units each
xua1 ra na vdd vss interp_unit
xua2 ra na vdd vss interp_unit
xub1 rb nb vdd vss interp_unit
xub2 rb nb vdd vss interp_unit

* midpoint driver and trim
xum1 ra nm vdd vss interp_unit
xum2 rb nm vdd vss interp_unit
xte ra nm trim_e0 trim_e1 vdd vss trimbank
xtl rb nm trim_l0 trim_l1 vdd vss trimbank
xde rb nde trim_e0 trim_e1 vdd vss trimbank          ; dummy banks keep ra and rb equally loaded
xdl ra ndl trim_l0 trim_l1 vdd vss trimbank
XKDE nde vdd vss vss sg13_lv_nmos w=0.15u l=5u       ; weak tie, the dummy outputs float when their code is 0
XKDL ndl vdd vss vss sg13_lv_nmos w=0.15u l=5u

* sense outputs for the spacing comparator
* One identical inverter on each of na, nm and nb. Their gates also take the place of the edge
* caps, so the edges stay slower than two LSB and the string averages.
XSPA sense_a na vdd vdd sg13_lv_pmos w=12u l=0.15u   ; short, a slow pull-up lags nm's slower edge more than the ends'
XSNA sense_a na vss vss sg13_lv_nmos w=2u l=0.3u     ; long, for threshold match (about 1.5 ps rms on 2 m - a - b)
XSPM sense_m nm vdd vdd sg13_lv_pmos w=12u l=0.15u
XSNM sense_m nm vss vss sg13_lv_nmos w=2u l=0.3u
XSPB sense_b nb vdd vdd sg13_lv_pmos w=12u l=0.15u
XSNB sense_b nb vss vss sg13_lv_nmos w=2u l=0.3u

* string for rows 1 and 3
XR1 na n1 vss rppd w=0.5u l=20u    ; 10 kohm, well above the unit output resistance
XR2 n1 nm vss rppd w=0.5u l=20u
XR3 nm n3 vss rppd w=0.5u l=20u
XR4 n3 nb vss rppd w=0.5u l=20u

* source resistance
* At 5 kohm, the string's own at n1 and n3, rows 1 and 3 came about 7 ps later than rows 0
* and 2 (tt), because each string tap also averages two ramps. 5.6 kohm matches that lag.
XS0 na s0 vss rppd w=0.9u l=20u
XS2 nm s2 vss rppd w=0.9u l=20u

* row drivers
xo0 s0 iclk0 vdd vss interp_out
xo1 n1 iclk1 vdd vss interp_out
xo2 s2 iclk2 vdd vss interp_out
xo3 n3 iclk3 vdd vss interp_out
.ends interp

.subckt interp_unit in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends interp_unit

.subckt interp_out in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=4u l=0.13u     ; one dummy dcell input and the row wire
XMN out in vss vss sg13_lv_nmos w=2u l=0.13u
.ends interp_out

.subckt interp_cellload in vdd vss
XMN vss in vss vss sg13_lv_nmos w=2u l=0.13u     ; gate of one dcell input
XMP vdd in vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends interp_cellload
