* obuf: tapered three-inverter output buffer
.subckt obuf in clk_out vdd vss

* first stage
XM1 n1 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; light load on the mux output
XM2 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; p/n of 2 keeps the edges even
XCW1 n1 vss cparasitic c=1f

* second stage
XM3 n2 n1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1    ; taper of 3
XM4 n2 n1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; taper of 3
XCW2 n2 vss cparasitic c=1f

* output stage
XM5 clk_out n2 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3    ; 100 fF within 100 ps
XM6 clk_out n2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2  ; taper of 3
XCW3 clk_out vss cparasitic c=2f

.ends
