* Whitap loop filter, 1.7 pF from vctrl to vss
.subckt lf vctrl vss

* one plate
XC1 vctrl vss cap_cmim w=33.7u l=33.7u     ; 1.7 pF, holds the bandwidth at lock points from 300 to 500 MHz under 20 MHz at ff
.ends lf
