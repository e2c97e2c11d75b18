* Whitap DLL core: receiver, interpolator, matrix line, loop and select
.subckt dll_core clk_ref clk_out band0 band1 preset acq arm pd bypass trim_e0 trim_e1 trim_l0 trim_l1
+ sel0 sel1 sel2 sel3 sel4 spc_rst spc_strobe spc_swap lead lag slow spc_out ph0_alive vdd vss

* clock in
xrx clk_ref clk_in vdd vss rx

* line
xinterp clk_in iclk0 iclk1 iclk2 iclk3 isense_a isense_m isense_b trim_e0 trim_e1 trim_l0 trim_l1 vcn vcp band0 band1 vdd vss interp
xmatrix iclk0 iclk1 iclk2 iclk3 mtap0 mtap1 mtap2 mtap3 mtap4 mtap5 mtap6 mtap7 mtap8 mtap9 mtap10 mtap11 mtap12 mtap13 mtap14 mtap15 mtap16 mtap17 mtap18 mtap19 mtap20 mtap21 mtap22 mtap23 mtap24 mtap25 mtap26 mtap27 mtap28 mtap29 mtap30 mtap31
+ p0a p32a p0 p4 p14 p17 p32 pm8 p0m vcn vcp band0 band1 vdd vss matrix

* detectors
xpfd p0a p32a p0 p17 p32 pm8 arm up dn lead lag vdd vss pfd
xfld p0 p4 p14 acq slow up_acq vdd vss fld
xfld_dummy fld_dummy p32 vdd vss sg13g2_buf_1  ; phase 32's user buffer gets the load fld puts on phase 0's
XCfld_dummy fld_dummy vss cparasitic c=2f
xclkmon p0m ph0_alive vdd vss clkmon
xspc isense_a isense_m isense_b spc_swap spc_rst spc_strobe spc_out pd vdd vss spc

* pump, filter and bias
xcp up dn up_acq preset pd band0 band1 ibias vctrl vdd vss cp
xlf vctrl vss lf
xbias vctrl vcn vcp ibias pd vdd vss bias

* control wires across the line
XCWC vctrl vss cparasitic c=20f
XCWN vcn vss cparasitic c=40f
XCWP vcp vss cparasitic c=40f

* select and output
xmux32 mtap0 mtap1 mtap2 mtap3 mtap4 mtap5 mtap6 mtap7 mtap8 mtap9 mtap10 mtap11 mtap12 mtap13 mtap14 mtap15 mtap16 mtap17 mtap18 mtap19 mtap20 mtap21 mtap22 mtap23 mtap24 mtap25 mtap26 mtap27 mtap28 mtap29 mtap30 mtap31
+ clk_in sel0 sel1 sel2 sel3 sel4 bypass pd mux_out vdd vss mux32
xobuf mux_out clk_out vdd vss obuf
.ends dll_core
