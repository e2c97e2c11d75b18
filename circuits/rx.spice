* rx: clock receiver, two inverters
.subckt rx in out vdd vss

* input inverter
XM1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; p/n of 2 centres the trip point
XM2 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; small input load on the pad
XCW1 mid vss cparasitic c=1f

* output driver
XM3 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; 2x of the input stage
XM4 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; drives interp buffer and bypass input
XCW2 out vss cparasitic c=4f                        ; route to two blocks

.ends
