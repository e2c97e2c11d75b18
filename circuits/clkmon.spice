* clkmon: divide-by-16 ripple counter on phase 0

.subckt clkmon ph0 ph0_alive vdd vss

* toggle stages
* There is no reset, so the power-up count is arbitrary. Only the 25 MHz rate is used.
Xbit0 count0 count0_n ph0 count0_n vdd vdd vss sg13g2_dfrbp_1  ; one clock pin on phase 0
Xbit1 count1 count1_n count0_n count1_n vdd vdd vss sg13g2_dfrbp_1
Xbit2 count2 count2_n count1_n count2_n vdd vdd vss sg13g2_dfrbp_1
Xbit3 ph0_alive count3_n count2_n count3_n vdd vdd vss sg13g2_dfrbp_1
XCcount0 count0_n vss cparasitic c=1f
XCcount1 count1_n vss cparasitic c=1f
XCcount2 count2_n vss cparasitic c=1f
XCalive ph0_alive vss cparasitic c=2f

.ends
