* fld: false-lock detector, phase 14 sampled late on phase 0, with acquisition pulses

.subckt fld ph0 ph4 ph14 acq slow up_acq vdd vss

* matched input buffers
Xdata data14 ph14 vdd vss sg13g2_buf_1  ; same cell as the phase 0 buffer, so both inputs load their phases alike
Xclock clock0 ph0 vdd vss sg13g2_buf_1  ; same cell as the phase 14 buffer
XCdata data14 vss cparasitic c=1f
XCclock clock0 vss cparasitic c=2f

* sampling delay
* The clock lags the data by about 200 ps at tt rather than 150 ps, so that 200 ps
* remain before the sampling edge at ff with 54% duty. A longer delay pushes the
* threshold past 1.45 T at ss with 46% duty.
Xwait sample_clock clock0 vdd vss sg13g2_dlygate4sd2_1  ; the whole delay in one kit cell
XCwait sample_clock vss cparasitic c=1f

* slow sampler
Xslow slow slow_n sample_clock data14 vdd vdd vss sg13g2_dfrbp_1  ; refreshed every cycle, so it needs no reset
XCslow slow vss cparasitic c=2f

* pulse enable
* slow changes about 380 ps after phase 0 at tt, close to the end of the pulse.
* It is retimed on the falling edge of phase 0 so that no pulse is cut short.
Xfall clock0_n clock0 vdd vss sg13g2_inv_1
Xsteer steer steer_n clock0_n slow vdd vdd vss sg13g2_dfrbp_1
XCfall clock0_n vss cparasitic c=1f
XCsteer steer vss cparasitic c=1f
XCsteer_n steer_n vss cparasitic c=1f

* acquisition pulse, up only
* fld never pumps down. A down pulse while the synchroniser still held an old slow could
* push the line back to the threshold, where slow toggles and acquisition stalls.
Xwindow ph4_n ph4 vdd vss sg13g2_inv_1  ; only load on phase 4
Xup up_acq clock0 ph4_n acq steer vdd vss sg13g2_and4_1  ; phase 0 on the top input for the fastest edge
XCwindow ph4_n vss cparasitic c=1f
XCup up_acq vss cparasitic c=2f

.ends
