* pfd: kit-flop phase-frequency detector with phase 17 arming, an early-tap flag on down and lead/lag samplers

.subckt pfd ph0a ph32a ph0 ph17 ph32 ph_early arm up dn lead lag vdd vss

* arming on phase 17
* The arming edge must come after the last compare's reset has ended, about 1 ns at ss, and
* early enough for the up flop's setup. Armed on phase 16, the loop at ss pumped only every
* second cycle once phase 32 was more than 0.12 T off. Phase 17 pumps every cycle from 0.84 T
* to 1.20 T at ss, at half rate with the right sign up to 1.56 T, above the fld threshold.
* Phase 18 would pump every cycle up to 1.28 T but turns the sign at 1.47 T at ss.
Xarm armed armed_n ph17 arm reset_n vdd vss sg13g2_dfrbp_1  ; _1 flop, one clock pin on the B buffer of phase 17
XCarmed armed vss cparasitic c=2f

* phase flops
Xup up_q up_n ph0a armed reset_n vdd vss sg13g2_dfrbp_1  ; sole load of the A buffer of phase 0
Xdn dn_q dn_n ph32a armed reset_n vdd vss sg13g2_dfrbp_1  ; sole load of the A buffer of phase 32, same as up
XCup_q up_q vss cparasitic c=1f
XCdn_q dn_q vss cparasitic c=1f
XCup_n up_n vss cparasitic c=1f
XCdn_n dn_n vss cparasitic c=1f

* reset path
* The reset is taken from Q_N, which moves one stage ahead of Q, and no separate
* delay cell is placed. The flop's own reset-to-Q (about 380 ps at ss) keeps both
* outputs on long enough, and a kit buffer more pushes the both-on time at ss past 0.6 ns.
Xdisarm arm_n arm timer_n vdd vss sg13g2_nand2_1  ; a spent timer disarms like arm low
Xboth both up_n dn_n vdd vss sg13g2_nor2_1  ; NAND of up and dn, from the complements
Xclear reset_n both arm_n vdd vss sg13g2_nor2_2  ; _2 for a sharp edge on three reset pins
XCboth both vss cparasitic c=1f
XCreset reset_n vss cparasitic c=2f

* lone pulse cut
* When the reference stops, the last phase 32 edge sets the down flop and no phase 0 edge follows.
* The flag keeps that edge off the pump. A timer runs while exactly one flop is set and resets the
* detector, so a lone flop state ends about 1.3 ns after it began at tt (1.0 ns at ff, 1.8 ns at
* ss). The longest lone part at start, about 450 ps, stays clear of it at ff. The timer is emptied
* once the flops agree again, so the few ps of lone time in lock never add up from cycle to cycle.
* The timer reads the flops' Q ahead of the output gates, not Q_N, and acts through the disarm
* gate rather than a third reset input. Either way round the other put about 50 ps on the reset at
* ss, and then a line 1.12 T long was pumped only every second cycle.
Xlone lone_n up_q dn_q vdd vss sg13g2_xnor2_1
XPT tcharge lone_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  ; wide, so the resistor sets the charge time
XRT tcharge timer vss rppd w=0.5u l=16u    ; about 8.4 kohm
XNT timer lone_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCT timer vss cap_cmim w=8u l=8u            ; about 97 fF
Xsense timer_n timer vdd vss sg13g2_inv_1
XClone lone_n vss cparasitic c=1f
XCtimer timer vss cparasitic c=1f

* partner flag
* Reference edge k passes the early tap (row 0's first cell, phase -8) about T/4 before phase 32
* of edge k-1 meets phase 0 of edge k. The early tap sets the flag and phase 17 clears it, both on
* rising edges, so a stopped clock holds the flag whatever its level. While the flag is low, a
* phase 32 edge has no partner in the line and the down output stays low. The timer above still
* sees the flop and cuts the lone pulse, which disarms the detector, so the first phase 0 edge
* after a stop is not a lone up pulse either.
* The set flop toggles on its own output. Taking the complement of clear instead left it only
* T - 0.78 D after phase 17 to settle, and at ss and 500 MHz the flag stayed low from D = 1.08 T.
Xflag_set set set_n ph_early set_n arm vdd vss sg13g2_dfrbp_1     ; toggles
Xflag_clear clear clear_n ph17 set arm vdd vss sg13g2_dfrbp_1     ; copies set
Xflag flag set clear vdd vss sg13g2_xor2_1                        ; high while the two differ
XCset set vss cparasitic c=1f
XCclear clear vss cparasitic c=1f
XCflag flag vss cparasitic c=1f

* output gates
* Up goes through a copy of the down gate with its second input tied high, so both outputs
* see the same gate delay. The pump's switch windows follow the edge rate at its inputs, and
* with and2_1 the balance moved by about +0.7 ps at tt and ss against the flop outputs alone,
* and with and2_2 by +0.35 ps.
Xtie tie vdd vss sg13g2_tiehi
Xup_gate up up_q tie vdd vss sg13g2_and2_2
Xdn_gate dn dn_q flag vdd vss sg13g2_and2_2
XCup up vss cparasitic c=2f
XCdn dn vss cparasitic c=2f

* lead and lag samplers
Xtap0 ph0 data0 clock0 vdd vss pfd_tap
Xtap32 ph32 data32 clock32 vdd vss pfd_tap
Xlead lead lead_n clock0 data32 vdd vdd vss sg13g2_dfrbp_1  ; phase 32 high at phase 0 means it leads
Xlag lag lag_n clock32 data0 vdd vdd vss sg13g2_dfrbp_1  ; phase 0 high at phase 32 means phase 32 lags
XClead lead vss cparasitic c=2f
XClag lag vss cparasitic c=2f

.ends

* The sampler decides about 85 ps ahead of its clock at tt. The clock branch is made
* about 20 ps slower than the data branch, which brings the window to about 65 ps.
.subckt pfd_tap in data clock vdd vss
Xfirst mid in vdd vss sg13g2_inv_1  ; _1 is the only load on the phase buffer
Xdata data mid vdd vss sg13g2_inv_1  ; drives one D pin
Xclock clock mid vss vdd vss sg13g2_nor2_2  ; series pullup delays the sampling edge by about 20 ps
XCmid mid vss cparasitic c=1f
XCdata data vss cparasitic c=1f
XCclock clock vss cparasitic c=1f
.ends
