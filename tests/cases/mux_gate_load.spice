* two inverters and a receiver, for the mux bench's netlist readers
.subckt twostage clk out vdd vss
XP1 mid clk vdd vdd sg13_lv_pmos w=2u l=0.13u   ; input stage
XN1 mid clk vss vss sg13_lv_nmos w=1u l=0.13u
XP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
+ ng=2
XN2 out mid vss vss sg13_lv_nmos w=2u l=0.13u
XC1 mid vss cparasitic c=1f
.ends twostage

.subckt rx in out vdd vss
XM1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
XM2 mid in vss vss sg13_lv_nmos w=1u l=0.13u
.ends rx
