* Whitap loop filter, 1.15 pF from vctrl to vss
.subckt lf vctrl vss

* one plate
XC1 vctrl vss cap_cmim w=27.7u l=27.7u     ; 1.15 pF, sized from the measured line gain for beta 0.09 to 0.19 at the lock points
.ends lf
