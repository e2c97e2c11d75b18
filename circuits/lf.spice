* Whitap loop filter, 2 pF from vctrl to vss
.subckt lf vctrl vss

* two 1 pF plates
XC1 vctrl vss cap_cmim w=25.8u l=25.8u     ; 1 pF each, sized from the measured line gain for beta near 0.1
XC2 vctrl vss cap_cmim w=25.8u l=25.8u
.ends lf
