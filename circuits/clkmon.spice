* clkmon: divide-by-16 ripple counter on phase 0

.subckt clkmon ph0 ph0_alive vdd vss

* input inverter
* The first flop's clock pin loads its driver differently in each count state. The inverter
* keeps that off the sense buffer, which then sees one fixed gate (a mux leaf's size, so the
* matrix can load the other sense taps' monitor buffers with leaf dummies).
XMP ph0_n ph0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN ph0_n ph0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XCin ph0_n vss cparasitic c=1f

* toggle stages
* There is no reset, so the power-up count is arbitrary. Only the 25 MHz rate is used.
Xbit0 count0 count0_n ph0_n count0_n vdd vdd vss sg13g2_dfrbp_1  ; counts on the falling edge of phase 0
Xbit1 count1 count1_n count0_n count1_n vdd vdd vss sg13g2_dfrbp_1
Xbit2 count2 count2_n count1_n count2_n vdd vdd vss sg13g2_dfrbp_1
Xbit3 ph0_alive count3_n count2_n count3_n vdd vdd vss sg13g2_dfrbp_1
XCcount0 count0_n vss cparasitic c=1f
XCcount1 count1_n vss cparasitic c=1f
XCcount2 count2_n vss cparasitic c=1f
XCalive ph0_alive vss cparasitic c=2f

.ends
