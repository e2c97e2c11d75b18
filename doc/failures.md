# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are from schematic runs at typical unless a corner is named.

## Interpolator

**Row clocks compressed to 0.6 of their spacing.** The first interpolator used 1.6 kohm string resistors, far below the output resistance of the unit inverters. The string tied the end nodes together, so iclk1 to iclk3 came out 69, 116 and 171 ps after iclk0 instead of 96, 192 and 288 ps. The string resistors are now 10 kohm and the end nodes drive the row buffers through 5 kohm, the string's own source resistance at its taps.

**Midpoint early by 0.6 LSB.** The ramp cell of the early side was driven from the sharp input buffer and the late side from a starved cell, so the two ramps differed by more than one cell delay. Both ramp cells are now driven by starved cells (two reference cells in a chain), and the units see ramps longer than the cell spacing.

**Sense outputs read their own lag.** The first sense outputs were one inverter of 5u/3u at 0.3u on each of na, nm and nb, with its gates in place of the edge-shaping caps. In a schematic run at tt the rows were balanced at trim 0 (residual 1.42 ps), and at their 0.6 V crossings na, nm and nb gave 2 m - a - b = 1.3 ps, but the sense outputs gave 36.7 ps. The inverter's output crosses about 85 ps after its input on the ends' 150 ps edges and 16 ps later still on nm's 250 ps edge, which is the sum of two units one cell apart, and that lag counts twice for the midpoint. A faster pull-up (12u at 0.15u) cut the lag to about 40 ps and the offset to 14 ps on the same recorded waveforms. Minimum-length devices cut it further (11 ps at 12u/0.13u) but raised the mismatch to 1.9 ps rms, because the kit's length mismatch does not shrink with width. The 12u/0.15u pull-up with a 2u/0.3u pull-down was kept. On the extracted block the sense outputs still read 15.5 to 26.0 ps at the setting where the rows are best, so the comparator's zero sat one to three settings away from it. The sense inverters now follow the row clocks (next entries).

**Late-end row loaded nb.** The sense outputs were moved to the row clocks: interp_sense on iclk0 and iclk2, and on iclkb, a copy of the row chain (source resistor, interp_out and a row load) on nb, with dummies on iclk1 and iclk3 and the old edge caps back on na, nm and nb. The extra resistor on nb made nb later, iclk3 came 8 to 13 ps late against its neighbours, and the residual rose to 11.8, 7.7 and 13.2 ps at tt, ss and ff (interp bench, extracted). In a copy of that netlist with nb's resistor fed from an ideal buffer, tt read 4.8 ps again. The extra load is now left in place, because na and nm carry the same resistor, and the alternation it showed was taken out by the source resistors below.

**String rows late against the driven rows.** With every row clock loaded by a sense inverter and nb driving its own row, rows 1 and 3 came out 3 to 7 ps late against rows 0 and 2 at 5.6 kohm. Narrower source resistors (0.8u, 6.3 kohm, for XS0, XS2 and XSB alike) bring the residual to 5.0, 4.1 and 6.7 ps at tt, ss and ff (extracted).

**Sense inverter mismatch on the row clocks.** The first interp_sense had a 3u/1.5u first stage at 0.15u. On replayed iclk0 and iclk2 waveforms with the PDK's mismatch library it gave 4.4 ps rms on 2 m - a - b at tt, and 5.0 ps with a wider second stage, because the rising input is timed by the small pull-down. A 4u/0.3u pull-down with a 1u/0.3u pull-up gave 1.81 ps on the same waveforms, and 1.88 to 2.68 ps on the final layout's waveforms at tt, ss and ff. A 6u/0.3u pull-down gave 1.56 ps, at a larger load on each row clock, and was not taken.

**Sense outputs with unequal wiring.** sense_b's bus to the right edge was about 60 um shorter than the buses of sense_a and sense_m, and carried 7.5 fF against 16 fF, so sense_b rose about 7 ps early and 2 m - a - b read that much high. Its bus now runs 40 um inwards past its tap, which brings it to 18.5 fF against 19.8 and 17.5 fF. sense_a stays the heaviest, from the row clock wires that its bus crosses, and a stub on sense_a changed it by under 0.5 fF.

**Sense zero off the rows' best at tt.** With the row clocks sensed, 2 m - a - b at the rows' best setting reads 12.3, -3.8 and 1.4 ps at tt, ss and ff (extracted). A load on the late sense path alone moves all three corners together, by 5 to 7 ps a fF on sb in copies of the netlist at tt and ff, so it cannot take out the tt figure without moving ss as far the other way. At tt the rows' residual at 0 and +1 is within 0.3 ps, and the zero lies between them. The band-dependent na to nb span and the corner-dependent lag of the string rows are not fixed.

**Lighter nb with a heavier sense_b.** A smaller nb plate (41 instead of 66 um2, 2.1 fF less) with sense_b's bus run 25 um further brought the residual to 3.09, 4.68 and 5.03 ps at tt, ss and ff (interp bench, extracted), against 4.79, 1.86 and 6.96 ps. 2 m - a - b at the rows' best setting read 17.4, -3.8 and 1.5 ps, the longer sense_b bus also added 1.7 fF to sense_a, and at ss the sign change sat nearer -1, where the residual is 7.36 ps. The plate and stub went back.

**Row steps counted the sense edges.** When the bench first saved the sense outputs, `steps()` took every column after the reference pair as a row clock and reported a residual of 338 ps. It now takes exactly the four row columns, and a test checks that the sense edges do not enter the steps.

**Late sense input from the matrix read its slow edge.** On commit 2cb4169 (a branch that was not merged) the late sense input was taken from row 0's first cell output in the matrix (port phm8) instead of iclkb, so that the span would be the one row 0 sees. At the line's own lock point (interp bench, extracted interp, schematic matrix) that node rose in 460 to 530 ps (10 to 90%) against 130 to 220 ps on the row clocks, and the sense inverter's first stage read it as if it crossed at about 50% of vdd at tt, 55% at ss and 46% at ff. 2 m - a - b at the rows' best setting came to -4.6, -31.4 and +24.9 ps at tt, ss and ff against trim steps of 12.1, 9.3 and 11.6 ps, where iclkb in the same line deck had read -3.2, +5.5 and +20.7 ps. The circuit was not kept, and sense_b stays on iclkb.

**First read at the lock point off by 6 ps.** The corner-seeded lock leaves the transient at its last probe, whose delay is extrapolated while the line still drifts after its operating point. Read there at once, 2 m - a - b of the sense outputs at trim 0 came to +3.1 ps at tt against -2.1 ps once the line had settled, while the row clocks moved by under 0.1 ps. The bench now follows the line edge by edge until two delays agree within 1 ps (10 simulated ns at tt) before the first read.

## Delay cell and bias

**Operating point needed gmin stepping.** The first band caps sat behind NMOS switches, which left their gate nodes driven only in subthreshold. Each band bit now drives the channel side of its caps through an inverter, so a selected cap sees vss and inverts, a deselected one sees vdd, and no cap node floats.

**Mirror branch 1x instead of 2x.** `ng=2` on a kit device only splits the same width into fingers. The width is now scaled with the finger count.

**Floor current 4.5 uA at tt and 7 uA at ff.** The floor device was too short. It is now 24 um long, for about 1.5 uA.

**Fastest band short of 500 MHz.** With the starving devices at twice the V-to-I current, band 0 at the top of the window reached only 439 MHz at tt, and larger switches did not help. The starving current is now five times the V-to-I current, which gives 602 MHz at tt. The slow corner still reached only 432 MHz.

**Rising delay 19 ps longer than falling delay in every cell.** In the first loop at tt the duty of the phase nodes fell from 47% at phase 0 to 41% at phase 32. The phase node carried two taps, its wire and the averaging resistors that the cell's internal node lacked, so the two stages saw unequal slopes and the trip points turned the difference into a rising-falling skew. Sizing the PMOS starving device up or down only moved it (30 to 40 ps a cell either way). The internal node now carries a balance load of five tap inputs, and each band cap is half NMOS and half PMOS, because an NMOS cap alone holds more charge above its threshold than below and made band 3 fall faster than it rose. The steady-state line bench at 400 MHz (build runs at tt, ss and ss cold, band 0 and 1) then gives 0 to 4 ps a cell and 49.5 to 50.5% duty on every phase.

**Fastest band still 2.3 ns at ss.** The first cell's starving devices sat deep in triode at the top of the window (their drains moved by under 0.1 V), so the switches and the fixed load set about 1.9 ns of the line delay at ss with the starving devices fully on. Wider switches (4u/2.5u), starving devices at 16u (8 I), smaller deselected band caps and a 3.9 kohm converter resistor bring band 0 at the top of the window to 1.92 ns at ss in steady state and 516 MHz on the line bench. The first attempt with 2x switches alone reached only 2.15 ns.

**vcn pole near 17 MHz.** The vcn diode carried 2 I into about 4 pF of starving gates, and a 20 mV step on vctrl took 9 ns to reach 63% on vcn. The diode and the vcp replica now carry the cell's own 8 I, and the PMOS mirror is at 0.26 um. vcn reaches 63% in 4.4 ns and vcp in 6.9 ns (tt, band 1, 0.45 V), so the bias behaves as a pole near 23 MHz.

**Phase 0 path 7.5 ps ahead of phase 32 at the PFD.** Phase 0 was the output of the second cell of its row, and its edges still carried the sharp row clock (20 to 80% in 199 ps against 211 ps at phase 32). Its identical tap and buffer then switched earlier. A third dummy cell now leads every row, and the two edges match within 2 ps, which takes the skew to 0 ps in an open-loop run at tt.

**Slowest band short of 300 MHz at ff and 105 C.** With the control at 0.35 V the V-to-I converter runs close to its NMOS threshold, so its current rises steeply as the threshold falls with temperature, and band 3 reached only 328.5 MHz at ff, 1.26 V and 105 C and 313.5 MHz at 1.14 V (line bench on commit 6e01fde). The band caps were sized at ff and -40 C. Wider caps (3.2u against 2.5u) brought band 3 to 294 MHz but took the fastest band at ss from 525.5 to 497.5 MHz, because a deselected cap still loads its node. Longer caps of the same width did better (296 and 512 MHz at 0.6 um), and narrower, longer ones better still, since the deselected load follows the width through the overlap while the selected cap follows the gate area (scratch line runs at ff, 1.26 V, 105 C and at ss: 1.75u by 0.9 um gave 290 and 529 MHz, 1.6u by 1 um 287 and 532 MHz). The caps are now 0.64u and 1.6u by 1 um. In the interpolator's layout the longer dcell pushed xl1 onto the right-hand supply trunks and LVS no longer matched, so the trunks now sit past the rightmost cell. The interp bench's search for the reference pair at T/8 then stalled at tt, because it read each probe two periods after a vctrl step, inside the bias pole's settling, and two probes 0.7 mV apart read 0.16 ps the wrong way round. It now reads six periods after a step and takes the secant on the two probes that bracket the target.

## Charge pump

**Up and down currents 1.5 to 3.7% apart at the window ends.** A plain PMOS diode mirror cannot follow the different drain voltages and cascode output resistance. A half-size replica of both sources and a slow trim amplifier (1 pF pole) now hold the replica midpoint at vctrl, which leaves under 0.12%.

**Down pulse 72 ps longer than up.** The NMOS and PMOS steering pairs turn off at opposite ends of the gate swing, and the pass gate follows its input earlier than the inverter. The down pair is now driven from an or2, with the inverter and pass gate swapped and a wider pass gate.

**Power-down drew 24 uA.** Pulling vbp to vdd drove the PMOS trim pair backwards. Power-down now pulls vcasp high, which cuts every PMOS cascode.

**Preset settled slowly and 10 mV low.** The first divider used 2.6 kohm legs. The legs are now 1.9 kohm with a wider top switch.

**Pump balance at +4 to +20 ps of input offset.** Each side's charge runs from its hold switch turning off to its vctrl switch turning off, and both events fall where the gate first leaves its rail. The up side was driven through a nor2 and a weak pass gate, the down side through an or2 and a strong one, so the two windows differed by up to 13.5 ps at tt, and at ff the net charge did not cross zero within +-10 ps. Matching the gates where they cross each other gave -62 to -71 ps, because that is not where the switches steer. Both sides now have the same or2 front, the up side ends in inverters and the down side in buffers, and the last stages are skewed so each switch pair makes before it breaks. With ideal edges and vctrl held, the balance is +1.0 ps at tt, +5.0 ps at ss and -2.7 ps at ff (model bench, schematic), and the mismatch is under 1% over the window.

**Preset divider drew 0.3 mA in power-down.** The divider (about 3.8 kohm across the supply) was switched by preset alone, and RESET and BYPASS asserted preset with pd. A nand2 of preset and pd_n now drives the divider's switches, so the pump draws 0.003 to 0.065 uA with pd high, and the logic drives preset only in WAKE and BAND.

**Cascode bias nodes settled in 36 to 42 ns.** vcasp and vbp took that long to settle to 1% after a 5% step of ibias at ss. The bias branches now run at I/4 instead of I/8, which brings vcasp to 23 ns at ss and 17 ns at ff. Holding vcasn, vcasp and vbpa with sources in a loop run at ff left its slow approach unchanged, so these nodes were not what moved the locked loop.

**Band legs on narrow fingers.** The first band 0 diode was 14u in seven 2u fingers against the sources' 4u fingers. Narrow fingers carry less current per width, so band 0 ran at 1.32 times the bias copy instead of 1.14, and at ss the up and down currents parted by -1.9% at the top of the window. The diode is now 14.6u in four fingers, which gives 1.10 to 1.12 (scratch runs of the model bench's pump deck at tt and ss).

**Beta at ss stays near 0.07.** At a given reference beta hardly depends on the band, and band 0 locks at ff too (at 450 to 500 MHz, beta 0.14 to 0.15 on the plain copy). Raising band 0 far enough to bring ss to 0.1 would put the ff bandwidth near 26 MHz (the model on the parameter files of a signoff run in a clean clone of commit f2cd77b, with band 0's currents scaled), so band 0 runs at only 1.1 times the copy and bands 2 and 3 carry the rest of the scaling. The kept betas are 0.071 to 0.103 at 400 MHz. Getting ss higher needs a pump current that follows the corner itself, which is not built.

**Mismatch at the window ends.** With band 3 at the bottom of the window at ss (about 11 uA) up runs 1.72% above down, and band 0 at the top runs 1.39% below. Neither is a lock point. At every band's lock point from 300 to 500 MHz the mismatch stays within -1.0 to +1.37% (model bench on commit b4f39f8).

**Balance past 5 ps at ss after the flag.** With the flag's output gates on the band-scaled pump the PFD and pump balanced at +5.68 ps at ss (model bench on commit 7103140). The down-off driver of the steering (XP_DOF) went from 1.55 to 1.62 um, which gives +0.57, +4.85 and -2.96 ps at tt, ss and ff (commit 83d0253). At ff, 105 C and 1.14 V the balance is still about -20 ps, and that stays open.

**Stop deck lost the timer's edge.** With the wider driver the stop deck at tt stopped with "timestep too small" at 30.8 ns, where the cut timer fires after the first stop, with its largest step at 1 ns. The same had happened at ff with the PFD's flops on the other pins of its output gates. At a 20 ps largest step the deck took several minutes a corner, and at 100 ps it runs through in about 64 s, so the deck now uses 100 ps.

**Balance at -47 ps at ff and 105 C.** The loop at process ff and 105 C settled with a static error of -46.6 ps at 1.26 V, and at 1.14 V it was still running at the bench's 35-minute time-out (loop bench on commit abd65f1). The PFD and pump alone, at band 3 with ibias from the bias at the loop's lock control, balanced at -47.3 ps and -29.8 ps there, against +1.3, +1.8 and -4.5 ps at the tt, ss and ff lock points (scratch runs of the model bench's balance plan). The steering gates were not the cause: at ff and 1.26 V their crossing windows moved by under 2 ps from -40 to 105 C. With the hold node driven by an ideal source at vctrl the balance at 1.26 V went to +11.9 ps, and with the same source 8.1 mV above vctrl, the buffer's offset there, to -22.3 ps. So about 4 ps a mV came from the charge that the switches and source nodes carry between hold and vctrl, and the rest from the hold node's swing during the pulse. The buffer's offset runs from +12 to -25 mV over the window and rises by 3 to 5 mV from cold to hot at ff, because the two drains of each input pair sit at different voltages, and devices four times as long moved it by only 1 to 4 mV. Smaller switches carry less of that charge (0.08 fC a mV at half size against 0.14), and the NMOS width set most of the spread over six lock points (tt, ss, ff, the two hot ff points and ss at -40 C): 49 ps with 12u and 4u, 26 ps with 6u and 2u, 15 ps with 6u and 1u, and 12.5 ps with a 0.7u NMOS, which let the down current fall 5.8% short at the top of the window at ss. The PMOS width moves the whole set by about -4 ps a um. The switches are now 7.5u and 1u, which balance at -1.2, +0.6, -0.8, -14.8, -13.6 and -9.6 ps at those six points.

## Detectors

**PFD both-on time 677 ps at ss.** The reset went through nand2, buf_1 and and2. It now comes from the flip-flops' Q_N through nor2_1 and nor2_2 with no delay cell, and the flip-flop's own reset-to-Q keeps the pulses long enough to leave no dead zone. Both-on time is 524 ps at ss.

**Lead and lag window of 85 ps.** With identical data and clock branches the sampler fired at about 85 ps, because the flip-flop decides well ahead of its clock. A nor2_2 clock stage slows the sampling edge and brings the window to about 65 ps at tt.

**Slow threshold above 1.45 T at ss.** A dlygate4sd2_1 plus buf_1 delayed the fld clock too far for 46% duty. Without the buf_1 the threshold is 1.40 to 1.45 T at ss and the lock margin still 203 ps at ff.

**PFD pumped every second cycle at ss.** In the clean-clone loop run at ss the control moved by 3.5 mV on every second cycle for the first 30 ns, while at tt and ff it moved on every cycle. The line started 344 ps slow, and the PFD was armed by phase 16 of each edge. Its reset ends about 1 ns after the later of phase 32 and phase 0 at ss, which was after the next phase 16 edge once phase 32 lagged by more than 0.12 T, so every second compare was lost. The loop then ran at half its gain, and the model, which pumps on every cycle, missed the transistor response by 29.9%. Scratch runs of the PFD alone with phase sources through inverters (D from 0.56 T to 1.64 T) showed that a later arming phase widens the full-rate range, but that an arming edge too late for the up flop's setup turns the sign. Phase 18 turned it at 1.47 T at ss, just above the fld threshold. The PFD is now armed by phase 17, which pumps on every cycle from 0.84 T to 1.20 T at ss and keeps the right sign up to 1.56 T.

**A stopped reference left dn on.** When clk_ref stops, the last phase 32 edge sets dn and no phase 0 edge clears it, so the pump ran until the logic disarmed it 80 to 100 ns later and vctrl went to its floor. An xnor of up and dn now starts an RC timer (rppd and cap_cmim) whenever exactly one output is high, and the spent timer resets the detector through the disarm gate. A lone pulse ends after 1.3 ns at tt, 1.8 ns at ss and 1.0 ns at ff, clear of the 450 ps lone part of a start. Each stop still costs that one pulse, which moves vctrl by 27 to 37 mV (about 105 to 150 ps of line delay), whatever the stop's length. During the stop the control droops by under 1 ps/us.

**The first lone-pulse cut halved the pump rate at ss.** The timer first read Q_N and reset the detector through a third input of the reset gate. The extra load on Q_N and the nor3's slower release put about 55 ps on the reset at ss (both-on time 582 ps against 521 ps), so a line 1.12 T long was pumped only every second cycle. The ss loop then followed the model about three times more slowly, and model_agreement read 36%. The timer now reads Q and acts through the nand2 that disarms the detector, which leaves the reset path as it was. With phase sources through inverters, the PFD alone pumps on every cycle up to 1.18 T at ss again, as before the cut.

**Every stop of the reference moved the delay by 105 to 150 ps.** The cut timer ended the lone down pulse of a stopped clk_ref after 1.0 to 1.8 ns, but that one pulse still moved vctrl by 27 to 37 mV whatever the stop's length. A stop shorter than the clock monitor can see (about 50 ns at 400 MHz) left the logic LOCKED with locked high while every phase had moved by up to 3 LSB. The down output now needs a flag that the newest reference edge sets at the early tap (phase -8, row 0's first cell, a quarter period ahead of phase 0) and that phase 17 clears, and the up output passes a matching gate tied high. A phase 32 edge whose partner never entered the line pumps nothing. The timer still reads the flops and disarms the detector, so the first phase 0 edge after the stop is not pumped alone. In the model bench's pump runs every stop from 5 ns to 1 us now moves the delay by under 1 ps at every corner.

**The flag stayed low at 500 MHz and ss.** The first flag took the complement of the phase 17 flop's output into the early tap's flop. That left the phase 17 flop only T - 0.78 D (0.22 T in lock) to settle before the early tap sampled it, and in the model bench's flag runs at ss and 500 MHz the flag stayed low from D = 1.08 T, so the down output was dropped and up pumped alone (the right sign, at several times the gain). The early tap's flop now toggles on its own output and the phase 17 flop copies it, which leaves 0.78 D for the copy.

**The output gates moved the pump balance.** With and2_1 gates between the flops and the pump, the balance moved by +0.7 ps (0.96 to 1.64 ps at tt, 4.95 to 5.66 ps at ss, and -20.1 to -19.4 ps at ff, 105 C and 1.14 V, in scratch runs of the balance plan with the PFD before and after the flag on the same pump). The pulse widths did not change, but the switch windows grew by 5 to 6 ps on both sides, and the pump's two sides do not follow the edge at its inputs equally. and2_2 gates took the shift down to +0.35 ps (1.33 ps at tt, 5.32 ps at ss), which still left ss 0.32 ps over the 5 ps target. With the flops on the B pins of the and2_2 gates, the lower NMOS of the stack, the balance moved the other way, by -0.5 to -0.7 ps (0.47 ps at tt and 4.26 ps at ss in the same scratch runs, +4.32 ps in the model bench at ss), but the model bench's stop run at ff then stopped with a time step too small where the timer fires, after the 5 ns and 30 ns stops. With a 20 ps largest step the same deck ran through and showed a clean reset, so the failure is the simulator's. The bench's step was not changed for it, so the gates stay on the A pins and ss keeps its 5.32 ps.

## Select mux

**Select switching late in its slot.** An early version hung twelve flip-flop clocks on the tree output and had a slow tree. The first-stage and request flip-flops now run from a buffered copy, and the group inverters were doubled.

**Both sources enabled after a short bypass pulse.** Each side of the clock switch asked for its clock as soon as the other side's enable flip-flop was clear. When bypass fell after the bypass hold flip-flop had taken the request but before the enable flip-flop had, the tree side asked again while the bypass enable was still on its way. A scratch run at tt (nominal devices, code 20 replayed from the line, bypass high for 4.3 ns) left both enables high for 1.13 ns and put a 2.6 ns high pulse on clk_out. Each request now also waits for the other side's hold flip-flop (two nor3 gates), and the same run shows no overlap and a clean 1.25 ns bypass pulse.

**Select path took 1% off the duty.** The tree node rose through three pass gates in 263 ps and fell in 172 ps, and its only load was the 3u/1.5u inverter that also clocked six flip-flops, so the slow rise reached that inverter's trip point late. At code 12 (tt, nominal devices, line taps replayed) the phase node had 49.9% duty, the mux tap 48.5% in phase polarity and clk_out 47.5%. The tree node now drives one small inverter with a low trip point (1.4u/1.1u), and the flip-flop clock is buffered from its output. The same run gives 48.7% at clk_out, 0.3% above the mux tap. The 1.4% lost in the mux tap inverter itself is not in the select mux.

**Duty at clk_out moved with the code.** The first mux bench runs at tt and ss showed the same pattern on different mismatch samples, codes 4 to 18 about 0.8% lower than the rest. The bypass clock kept toggling the idle half of the output AOI, and its pull-up transistor in parallel with the bypass enable changed the strength of the rising output edge depending on where the bypass clock stood when the selected phase fell. A scratch sweep of all 32 codes (tt, nominal devices, line taps replayed) gave a clk_out duty 0.31 to 1.27% below the phase node's. Each phase now reaches the AOI through a nor2 with its own enable, so the idle input stays low, and the same sweep gives 0.89 to 1.19% below the phase node. Most of what remains is the mux tap inverter.

**clk_out 1 to 3% low at every code.** The mux tap inverter loses about 1.4% of the phase node's high time on its slow edges, and the output gate another 0.5 to 1% at ss, so ss sample 2 of the mux bench gave 47.0% at its worst code. The tree node's own inverter now has a weaker pull-up (0.9u, was 1.4u, against a 1.1u NMOS), so it trips lower on the tree's slow rise and gives back 1.8% at ss, 1.3% at tt and 1.0% at ff (scratch runs on the recorded phase tables of ss sample 2 and tt and ff sample 1). The fix sits on the tree side, so the bypass clock's duty is unchanged. The mux bench then gives 48.5 to 51.4% over ss samples 1 and 2 and tt samples 1 and 2.

**Quiet detectors wired backwards.** The first version of mux32's pd clear instanced both quiet detectors with their two ports swapped, so each detector's output was tied to the clock node it was meant to watch. The ports were put right (clock in, quiet_n out) in the commit that added the switch bench (ca065ec).

**The pd clear cut the first pulse of a restarting line.** pd cleared tree_enable at the rise of pd whenever the tree clock had already held still for mux32's wait. In the clean-clone CI run of commit a88557f the switch bench's stop at code 31 restarts clk_ref 3.0 ns before pd, and at ff the restarted line's first edge reached the tree as pd rose: tree_clear_n went low for about 300 ps before the tree clock's edge reset the quiet detector, and the clear ended that pulse after 142 ps at clk_out (bypass_stopped_pulse 142.21 ps at ff, against 1000). Any clear taken at an instant of its own can meet a restarting edge this way. pd now clears tree_enable only once pd itself has been high for the wait (19 to 42 ns over the corners) and the tree clock has held still as long, because a powered-down line passes its last slow edges within about 21 ns. The logic's reset clears the bypass side in the same way, once it has lasted the wait. With the line stopped, clk_out now follows clk_bypass 20 to 45 ns after pd instead of a few ns, and the switch bench counts missing cycles from five cycles after the later of bypass, the restart and 45 ns after pd.

**Path spread at clk_out.** The steps at clk_out, read by the mux replay since commit 257bd1d, gave DNL of 0.19 to 0.55 LSB on samples 1 and 2 at each corner, against 0.05 to 0.08 on the same replayed phase nodes (mux bench, commit 4db8ca6). The delay from phase node to clk_out differs by 23 to 49 ps between codes, and by up to 45 ps inside one leaf group, so each code's own tap inverter and leaf gates carry most of it. On nominal devices the delays lie within 3.4 ps (tt) and 2.9 ps (ss), so it is mismatch. Not fixed.

**Leaf switched on a rising phase at ss.** In the same runs at ss, the first clk_out rise after a down step into an even code came 7 to 38 ps late (37.9 ps on nominal devices). select0 drives all 16 leaf pairs and crosses 1.28 to 1.34 ns after the old phase's fall there, when the new phase, one step earlier, has already risen. The steps are read on settled cycles, and the duty reading already leaves those pulses out. Not fixed.

## Spacing comparator

**Reference on in power-down.** The comparator's 20 uA reference (58.6 uA for the whole block at tt) had no pd input. A series NMOS under its rppd now opens with pd and bias_p is pulled to vdd, so the block draws 5 nA with pd high. The development deck (benches/spc_dev.sp) still decides every +-2 and +-5 ps case at tt, ss and ff.

**Pulse B 9 ps shorter than pulse A.** The late copy of each phase was taken from the early node, and the dummy leg's gate did not switch when phase 4 rose. Each slice now has separate gates for the early and late edges.

**Latch always picked one side.** The latch outputs drove NOR set-reset gates whose load depended on the held state. Equal inverters now sit between the latch and a NAND set-reset pair.

**Offset of 4.8 ps after the cut to 16 cycles.** With the window cut from 64 to 16 cycles and the caps to 0.1 pF, the comparator read 5.7 mV at zero shift (benches/spc_dev.sp, tt, nominal devices), 4.8 ps of interval difference at 1.19 mV/ps. Two things caused it. The mirror reference was cut in reset, so its gate took 20 to 30 ns to settle after each release, and leg b, which integrates later in every cycle, got more of the rising current. Pulse b also starts while pulse a is still on, so each leg's switching kicked the shared mirror gate while the other leg was integrating, in a different order for the two legs. The reference now stays on in reset and the mirror gate has about 0.8 pF of MOS decoupling, which leaves 0.9 ps.

**spc read its own sense paths.** Phase 0's sense buffer drove the spc, fld, clkmon and the PFD's lead and lag samplers, phase 2's drove the spc alone, so the three paths differed by up to 48 ps and the spc saw 2 d2 - d0 - d4 of about -55 ps (matrix bench, tt sample 1). Four of five tt samples ran the trim to +3 and raised cal_fail. Every sense tap now drives three equal buffers (the PFD flop, the other users and the spc), with dummy loads where a buffer has no user. The load offset is gone, but the sense taps turn their threshold mismatch into delay on the phase nodes' slow edges (about 320 ps, 10 to 90%), which leaves about 18 ps rms on 2 d2 - d0 - d4 in 40-copy scratch runs, against a phase 2 error of 3 to 9 ps. Calibration still fails, and the trim moves phase 2 by under 0.3 ps a setting.

**Caps lost a tenth of their charge at every pulse.** In the first 8-cycle version the steering switch took the pulse and the dump switch its inverse, so both were on for an inverter delay at the start of every pulse and shorted the cap to ground through the source node. The charge per pulse fell from 28 mV to 6 mV over the window, the comparator became a leaky integrator, and its gain differed between the two orders by 25%. Two cross-coupled NOR gates now drive the pair break-before-make. What remains is the source node's own charge (about 7 fF at the cap voltage), which the dump takes to ground after each pulse, so the caps keep about 0.91 to 0.94 of their voltage a cycle. The bench measures that share on the caps' mean and takes it into the offset.

**Offset read 2 ps apart at two time steps.** At a 50 ps maximum step the spread after 8 cycles came out 2.9 mV away from the 20 ps result (about 2 ps of interval difference), and at 100 ps 1.3 mV away. Steps of 20, 10 and 5 ps agree within 0.1 mV, so the bench keeps 20 ps.

**Offset of each order far above one trim step.** With the swap in front of every slice, the two orders cancel each other's offset to within about 3 ps on every copy at tt, ss and ff, but each order alone reads up to about 14 ps before the latch, so the two orders disagree over a band much wider than one trim step. Runs with mismatch on one group of devices at a time (tt, seed 1, 4 to 8 copies each, scratch) put the NOR3 pulse gates first (about 5 ps rms on each order, from their 0.5u/0.13u NMOS), the slice gates and the legs' pulse inverters next (about 5 ps), then the break-before-make NOR gates (about 3 ps) and the steering switches (about 1.5 ps). The sources, caps, reference and transmission gates each move an order by under 1 ps about the systematic offset. Doubling the NOR3 and NOR2 widths left the legs' spread at about 5.5 ps, and a version with 2u/0.26u NMOS in the pulse gates and 0.26u break-before-make gates stopped steering at all, because the 150 to 230 ps pulses no longer reached the steering switch. Both were taken out.

**Pulses that never reach the rail at ss.** The bench at ss reads gains of 1.6 to 2.8 mV/ps from sample to sample, and full runs at D = +10 and -10 ps on the same draws (ss sample 4) gave 1.5 mV/ps on one copy and 4.0 mV/ps on the other. On that copy one cap gained 24 mV a cycle in the first half of the window and 8 mV in the second, for 10 ps less interval. At ss the NOR3's three stacked 3u PMOS give a 190 ps pulse that peaks below the rail, so the steering switch sees a triangle whose height follows the interval. A version with 6u stacked PMOS and two more inverters on each late path gave square pulses of about 370 ps at ss, but at tt its orders read up to 32 ps apart (1u/0.5u delay inverters driving the larger gates) and its gain fell to 1.03 mV/ps, so it was taken out. This is not fixed.

**Latch stuck between the rails at ss.** A weaker latch tail (1u/0.5u) kept the StrongARM's input pair near threshold and cut the latch offset at tt from 3 to 4 mV to about 1.5 mV, but at ss (1.14 V, 105 C) the cross-coupled pairs never regenerated within 1.8 ns and the outputs stayed between the rails in proportion to the input. The tail is back at 4u/0.13u.

**Chop every cycle: front end down to 1.6 ps, latch left.** The muxes now take swap xor chop, where chop is the window counter's first bit, and a pair of switches after each leg's steering switch sends the leg's charge to its own cap or to the other one. Each cap collects its interval through both legs in turn, so the slices, pulse gates, break-before-make gates, steering switches and sources cancel within one decision. In the first version (bench spc, tt, samples 1 and 2, schematic) the worst order offset fell from 11.2 to 1.6 ps, the latch then set the dead zone (5.6 and 10.2 ps), and the gain fell from 1.22 to 1.03 to 1.08 mV/ps.

**Chop pairs on together.** The chop pair's two drives came from the flip-flop's Q and QN through separate inverters, so at every other toggle both pairs were on for about 80 ps and tied the caps together. With D held at +10 ps, the spread fell by about 2.3 mV at each such toggle, about a third of it, and the gain from two full runs at D = +10 and -10 ps was 0.67 mV/ps. Two cross-coupled NOR gates now drive the pair break-before-make.

**Bench reading 0.9 to 2.9 ps off with the chop.** The bench took the leak from the caps' mean and assumed the spread leaks alike. The steering node between a leg's steering switch and its chop pair moves from one cap to the other at every toggle and carries a share of the spread with it, so the spread leaks faster than the mean. Against two full runs at D = +10 and -10 ps on the same draws (tt sample 1) the old reading was 1.6 to 2.9 ps off with the pairs on together and 0.6 to 0.9 ps off after the break-before-make drive. The bench now reads the spread after every pair of cycles and fits the leak, the gain and the offset of a pair-by-pair integrator to it. That reading was within 0.2 ps of the full runs at tt sample 1 and within 0.3 to 1.9 ps at ss sample 1, where the charge follows the interval less linearly.

**Chop toggling after the window.** The counter kept running after the window closed, so the chop would have moved the steering nodes between the caps at every cycle until the strobe, over 40 cycles in the logic's 12-cycle decision. count0 now holds once seen is set, after the eighth toggle.

**Smaller caps and more current.** Caps of 56 fF raised the gain at tt to 1.18 to 1.21 mV/ps and sources of 30 uA to 1.28 to 1.34 mV/ps, but the spread kept only 0.70 and 0.67 to 0.72 of itself a pair of cycles, and the worst latch offset was still 7.6 and 7.0 ps (bench spc, tt, samples 1 and 2, schematic). Both were taken out.

**Cascodes on the sources.** PMOS cascodes with their gates on ground hold the sources' large drains one gate-source voltage above ground, so the steering node that the dump empties carries only small junctions. The caps' mean kept 0.942 of itself a cycle instead of 0.913 and the gain rose to 1.17 to 1.20 mV/ps (tt, samples 1 and 2). Kept.

**Latch offset of 4 to 7 mV.** The latch alone read 4.9 to 6.9 mV rms over 20 copies at tt (scratch runs, seeds 1 and 3), against about 1 mV/ps of gain. A first preamplifier (10u/1u pair on a tail like the sources, 0.5u/30u rppd loads) left 5.6 mV rms over 20 copies (seed 3) and put one bench copy outside the ramp of +-12 mV. We estimate its gain at about 2, because the pair ran well above threshold. A second one with a 20u/0.5u pair on 10 uA and 60 kohm rppd loads, and a 2u/0.26u pair in the latch to keep the kickback small, read 1.6 and 1.7 mV rms over 20 copies at seeds 3 and 4. The gain at tt fell to 0.73 to 0.76 mV/ps, which we put down to the pair's gate capacitance on the caps, but the bench's latch figure still came down to 3.2 and 3.3 ps worst (tt, samples 1 and 2). Kept. A first trial of group-by-group mismatch on the latch was void, because mm_ok=0 was appended after the devices' comments.

**Chop select late at ss.** With chop, cascodes and preamplifier, both orders read +1.2 to +8.1 ps at ss (samples 1 and 2, commit 6a3aaac), so the dead zone was 8.2 and 9.3 ps there while tt and ff met 8 ps. Without the chop the swapped offset at ss was +1.0 and +2.6 ps, and on nominal devices the two orders read +4.9 and +0.4 ps at gains of 1.68 and 1.30 mV/ps, so the chop itself made the block unequal between the orders. In the nominal run leg B's steering pulse was 99 to 103 ps wide and peaked at 0.87 V in every cycle in which it carried the interval from a to m, against 174 to 178 ps and 1.14 V otherwise. cross_n came through two small inverters after cross, 0.24 and 0.19 ns each with the six muxes' gates on them, and crossed half the supply only 160 ps before the next rise of a (1.07 ns after the fall of a, ss, 400 MHz), so the transmission gates just turned on still passed a slow early edge. cross and cross_n now come from muxes of their own through strong inverters (4u/2u). That brought the dead zone at ss to 6.7 and 5.0 ps (bench spc, ss, samples 1 and 2, commit 0032ea0), with the swapped offset still at +4.2 and +2.1 ps.

**Release on the logic's clock.** spc_rst reached the window flops straight from the logic, whose clock has no fixed phase to b. The Design review of the Whitap plan (fifth table) estimated on paper that a release within about 0.4 ns of a rise of b gives clk_count a short pulse that some flops take and others miss, so windows of 7 or 9 pairs with the chop split unevenly. The benches released at a safe point and never showed it, and the case was not simulated on the old block. Two flops now retime the release, one on the rise of b and one on the following fall, and the bench sweeps the release over a period of b (no misses at tt, ss or ff, commit bc3cfef).

**Clock gate late in the low time of b.** The first retimed version kept clk_count held high in reset. rst_n came 0.45 ns after the fall of b at tt through a small inverter, and at ss and 500 MHz, where b is low for about 0.72 ns, the gate would have let go close to the next rise of b and cut a runt again. clk_count now follows b in reset, and rst_n comes from a strong inverter (0.40 ns at tt, 0.56 ns at ss).

**Sweep too dear with whole windows.** One copy run through a whole window cost 14.5 s a release at tt, about 2.5 core-minutes for the sweep. Each release now runs until just after the window opens, with the inputs moved so that every run starts just before its release, which brought the sweep to 0.50 to 0.75 core-minutes a sample. A first stop 0.8 ns after the latest possible opening came before the read at tt, because the window opens 0.53 ns after the rise of b there (0.75 ns at ss), and it is now 1.3 ns.

## Loop bench

**No edge pair at the bottom of the window.** The first gain run stepped vctrl from 0.35 V, where only the floor current flows and the line delay passes several periods. The gain plateaus now step from the preset towards the lock point.

**Pump currents not printed.** ngspice drops a vector made with `let` when the next `op` starts a new plot, so the up current was lost. Each current is now printed straight after its own operating point.

**Slow approach from the fast side.** Started with the line 390 ps fast at ss, the loop took over 120 ns to settle, because the start point sits high in the window where the delay gain is a third of that at lock. The loop bench now starts on the side for which the model predicts the shorter lock.

**Looser tolerance rejected.** To cut the loop's run time, the ss loop deck of a clean-clone CI run was rerun with reltol 2e-3. The first 40 ns ran only 12% faster under the same load (4992 against 5612 iterations), and over the whole run the cycle-to-cycle phase error wandered enough that lock read 177 ns against 104.7 ns and the hold 0.3 ns. The loop keeps ngspice's default tolerances.

**A noiseless loop that still wandered.** The clean-clone runs at ss and ff ended with 12 to 13 ps peak-to-peak over the last 20 cycles, alternating from cycle to cycle. With more nodes saved, every phase of the line moved together, and the period of phase 0 itself swung by +-2.5 ps at ff and +-5 ps at ss, so the pattern entered before phase 0. Rerun from near lock with the time step capped at 10 ps instead of the bench's 50 ps, the cycle-to-cycle change of the phase 0 buffer's delay fell from 0.91 to 0.08 ps and the period's from 1.7 to 0.37 ps, and the error approached its final value smoothly. So most of the wander is the simulator's own error at a 50 ps step, which the loop integrates like noise. The clock monitor's ripple counter, the first suspect, changed the buffer's delay by under 0.05 ps between its states. It now has its own sense buffer and an input inverter anyway, and phase 32's user buffer carries the same loads as phase 0's, which cut the tap skew from -3.4 to -1.7 ps at tt. A 10 ps step costs about 15 s per simulated ns against 5 to 7 s, so the bench keeps 50 ps and prints the settle test without gating on it.

**Settle test against integration method and tolerance.** Two more ways to take the simulator's error out of the ff loop were run on the loop bench with the extracted interpolator. With trap and trtol=1 the period-2 pattern went, but the run reached only 115 ns in 18.5 minutes (about 9.6 s a simulated ns) and undershot to -19.6 ps against -10 ps, so the tighter tolerance changed the response as well as its cost. With gear integration at the same 50 ps step the pattern went at every corner and the runs were no slower (6.7 s a simulated ns at ff, 5.1 at tt, 4.0 at ss). The wander over the last 20 cycles fell to 3.3, 3.6 and 4.7 ps at ff, tt and ss, but no corner passed the settle test by its cap. ff missed the bow limit by 0.06 ps at 130 ns, tt passed it for 47.8 of the 50 ns, and ss still drifted by -0.084 ps/ns at 227.5 ns. model_agreement also rose from 9.0 and 16.4% to 16.5 and 18.4% at tt and ss, so the bench stays on trap. The ss result is the loop's own time constant rather than a slow node. With beta 0.065 the error falls by about 6.5% a cycle, a time constant of about 38 ns, and the slope only drops under 0.05 ps/ns once the error is within about 1.9 ps of its final value, about 200 ns after a 250 ps start. Settling inside the ss budget needs a higher beta at ss, which the bias does not give today.

**A coarse pull-in joined to a fine run.** To pay for the 12.5 ps step only where the settle test looks, we pulled the loop in at 50 ps until the mean of its last four compares lay within 5 ps of zero, then started a fresh transient at 12.5 ps from the pull-in's vctrl (the mean of its last two mid-cycle values) and joined the two error traces on whole periods (commit 6b40996, `signoff sim signoff/whitap.toml loop --corner tt` and ff with `WHITAP_LOOP_PULL_IN=1`). The fresh line did not start where the pull-in had left it. Before its release, with vctrl held, it read -19 to -38 ps at tt and -52 to -82 ps at ff, where the pull-in's last compares had read -2.0 and -13.3 ps (at ff the error was still falling by about 10 ps a cycle). The two-cycle mean stepped by -15.9 and -34.7 ps across the join, the ff error dipped to -47 ps, and lock_ns at tt read 104.8 ns against 67.3 ns for the same loop run whole at 12.5 ps. Both runs then settled, at 20.9 and 21.8 core-minutes, against 21.3 at tt for the whole run, because the fine part still needs the join's own transient, its 10 ns before the release and 50 settled ns. The join was dropped and the whole run is made at 12.5 ps. We carried only vctrl over, and which other node holds the offset (the bias, the pump's hold buffer or the line's own start-up) was not traced.

**ff settled at its cap.** At the 12.5 ps step the ff run passed the settle test at 130 ns, exactly its cap of 20 ns past the model's own settle time, because after a 4% undershoot it rings about its final value for some 60 ns (slope 0.044 against 0.05 ps/ns). The cap is now 30 ns past the model's time, which only costs a run that fails.

**ss over its 22 core-minutes.** With the band-scaled pump beta at ss rose only from 0.065 to 0.071, so the ss run settles at 177.5 ns instead of 195 ns and costs 25.5 core-minutes on a loaded machine (commit 5442556) against 25.6 on the plain pump on a lighter one. The join of a 50 ps pull-in and a 12.5 ps run was as dear, and a pump current that follows the corner is not built (loop-cost).

**Output steps read on the mux taps.** At one select state the tree loads its taps unequally, which gave a period-8 pattern of 48 to 106 ps steps. The output steps are now read on the line phases that feed the taps.

**The end-point LSB hid the static error.** DNL and INL took the LSB from each run's own phase 0 to phase 32 span, so a loop off by 25 ps spread it over every step. The LSB is now T/32 of clk_ref, and the wrap step from phase 31 to the next phase 0 carries the static error.

**Model agreement at ss 20.3% with the long band caps.** In the clean-clone CI run of commit 2a80df6 the largest gap between the model and the transistors at ss was at the first compare, 274 ps on transistors against the model's 330 ps. Before the release the error moved 299, 264, 252 and 274 ps over the first four edges with vctrl still, because the line's bias settles from its operating point as the first edges start to draw current, and arm was released at 10 ns, inside that settling. The bench now releases arm at 20 ns.

## Mismatch bench

**Decks of one sample saw different mismatch.** The first plan found the lock control in a deck of the line alone and ran the spc decisions in a larger deck. With the same seed, one extra spc on unconnected nodes moved the phase 32 edge by 4.4 ps when placed after the line and by 13 ps when placed before it, because the kit's mismatch draws depend on the whole netlist. Every figure of a sample now comes from one ngspice process in pipe mode, which stops the transient, changes the sources and resumes. The same deck run twice with seed 1 gave the same edges, and seed 2 moved them by about 13 ps. Finding 4's select check runs in a second deck with mux32, whose draws are another sample's, because it compares two select codes within one transient.

**Lock control 26 ps off.** Each lock probe starts a fresh transient from its own operating point, because a vctrl step takes the bias tens of ns to follow. The line delay then still grows for about five periods (2499 to 2525 ps at tt), and probes read at the second period locked the line 26 ps slow. Probes now follow the delay until two periods in a row agree within 1 ps, which leaves under 1 ps.

**spc_out read between levels.** The strobe reaches spc_out about 0.7 ns later at tt, and the first bench read it after 0.6 ns. It now waits 1.5 ns and fails if spc_out is not within 10% of a rail.

**p0 fought by its own load.** A kit buf_1 standing in for the fld input was wired with its output on p0, which held p0 low at 0.17 V and shortened pulse a by about 75 ps. The load is now wired input to p0.

**Stop time cut to six digits.** Both mux samples at ff stopped in the lock search with "the transient ended at 1.25e-08 s, before 1.25e-08 s". The pipe session sent each stop time with six significant digits, so a stop at 12.50065 ns went to ngspice as 12.5006 ns, the transient halted 0.05 ps short, and the check that the run reached its stop time failed. The stop time is now sent with twelve digits.

**Select check read a move of 1060 ps.** At ss sample 2 the select check stopped the bench, because the mux tree's output moved 1060 ps between sel 5 and sel 21 instead of about 1250 ps. The tree's first edges after the operating point came up to 0.75 ns late, and the first span began three periods in. It now begins five periods in, and the same sample reads a tree move within range and a phase 5 move of 1.68 ps.

**Line 9 to 11 ps short at a finer step.** The comparator's reading moves by about 2 ps of interval difference between 50 and 20 ps steps, so the bench first restarted the line at the lock control with a 20 ps ceiling for the decisions and edges. The lock control had been found at 50 ps, and at 20 ps the line came out 8.9 ps short of a period at tt sample 2 and 10.9 ps at ff sample 1, which alone took INL to 0.17 and 0.18 LSB. Every transient of the deck, the lock search's too, now runs at the 20 ps ceiling.

**Calibration two or three settings early.** With the comparator on the sense outputs, the search ended two settings below the best one on tt samples 1 and 2 and ff samples 1 and 2, and three below on ss sample 1 (mismatch bench, extracted interpolator, 50 ps step). The comparator did its part. Where a search stopped, the sense outputs read within 4 ps of balance, under one trim step of about 5 ps, and it called +4.4 ps late. The sense paths, though, add 6.5 to 13.1 ps of late midpoint error on every sample, so the search balances the sense outputs two or three settings before the interpolator itself is balanced. On ss sample 2 the same offset ran the search to -3 with cal_fail, where -3 was also the best setting. This is the systematic offset that the interp bench reads on nominal devices, with some mismatch on top. No fix is in yet: a comparator offset or a calibration target that takes out the sense paths' systematic part is not built.

**No operating point for spc alone.** The first comparator replay deck stopped at its operating point ("Transient op failed, timestep too small" at xspc.rst_n), after gmin and source stepping had both failed with KLU. The same deck finds its operating point with the Sparse solver, so the replay deck switches back to it after the session's common options.

**Sense outputs jitter with spc in reset.** With spc held in reset on the line, the sense outputs' midpoint moved from cycle to cycle by up to 1 ps at one setting (for example -7.04, -8.06 and -7.08 ps at setting -1, nominal devices), while the interpolator's own nodes held within 0.05 ps. The first recording took one period after the trim had settled, and on nominal devices it lay up to 0.49 ps from the two periods' mean. Each setting is now recorded over two whole periods between seams and replayed as their mean, which leaves 0.02 to 0.07 ps.

**One replayed decision differs on tt sample 2.** The replay took the third decision (setting -1) as balanced, where the comparator on the line had read early, so the search picked -1 instead of 0 and cal_error_steps went from 1 to 2. The recorded waveforms were not the cause: the sense midpoint inside the line's windows was -2.70 ps against -2.59 ps in the recording, and with sense_m moved to -2.69 ps the replay still read balanced. Its order 0 turns between -2.88 and -2.69 ps, so this comparator sample's band reaches just past the input. On nominal devices, where both comparators are the same circuit, all six readings agree.

## Calibration

The calibration row asks for the search to end within one trim step of the setting that best balances the interpolator's own midpoint, on every mismatch sample. Each attempt below is a change and what the mismatch bench gave (extracted interpolator, schematic elsewhere, cal_error_steps at tt, ss and ff).

| Attempt | What changed | What it gave |
|---|---|---|
| 1 | Sense inverters on na, nm and nb, comparator without chop (commit d3e215f, 2 samples a corner) | 2 and 2, 3 and 0 (cal_fail), 2 and 2 |
| 2 | Chop clocked on the fall of a | 5 with cal_fail on ss sample 2, the chop switching while the sense outputs fell |
| 3 | Sense outputs on the row clocks iclk0, iclk2 and iclkb, chop on the rise of b (commit 79a182b, 5 samples a corner) | 1, 1, 2, 2, 2; 1, 1, 1, 2, 3; 1, 1, 3, 2, 2 (8 of 15 over 1) |
| 4 | Comparator release retimed on b, decisions taken on the recorded sense outputs (commit 9181328, 5 samples a corner) | 1, 2, 3, 2, 2; 1, 1, 2, 1, 2; 1, 1, 3, 2, 2 (9 of 15 over 1) |
| 5 | Late sense input from row 0's first cell output (commit 2cb4169, on a branch that was not merged, interp bench at the lock point only) | 2 m - a - b of -4.6, -31.4 and +24.9 ps against steps of 12.1, 9.3 and 11.6 ps, worse than the landed -1.4, +5.6 and +14.3 ps at ss and ff, so not kept and not run on the mismatch bench |

Every search that misses ends early, because the sense paths read the midpoint 3.7 to 11.1 ps later than na, nm and nb at the pick (attempt 4). The comparator itself resolves under one step (spc_resolution), so the fix belongs in front of it: three sense inputs whose edges are alike at every corner. A scratch run with delay cell copies on all three inputs brought the sense path within 3.0 ps at ss and 1.5 ps at ff, but the copies span 349 and 343 ps against the reference pair's 391 and 366 ps and need the pair's load and a layout before they can be judged.

## Spacing measurement

**Worst DNL picked by rounding.** A test with two equal and opposite DNL values left the signed worst to rounding. The test now checks each DNL value and the magnitudes, and the signed worst is tested on unequal values.

## Start-up logic

**ACQ never ends when the fastest band starts at 2.1 T.** The logic bench case with band 0 at 2.1 T at the preset (tests/cases/logic_slow_fastest.json, the typical model parameters with every delay table scaled by 2.74) stayed in ACQ for good. fld pumps vctrl to the top of the window, where band 0 still reaches only 1.80 T, above the 1.3 to 1.39 T slow threshold, so slow never reads 0. In the typical parameters band 0 runs only from 1915 ps at the preset to 1645 ps at 0.85 V (1.16 : 1), so a fastest band that reads slow at the preset can leave ACQ only below about 1.5 T and can never reach T. A line at 2.1 T cannot lock at all, and the plan's ACQ had no other exit. ACQ now times out after 64 logic cycles (640 ns). If the synchronised slow still reads 1 by then, the sequencer drops acq, raises lol and restarts from WAKE when auto_relock is set, or waits disarmed in LOCKED as after any loss. The longest ACQ that does clear slow took 200 ns in the logic bench around the model (band 0 at 1.57 T at the preset, 300 MHz, 46% duty), so the time-out is about three times that. The 2.1 T cases now check the time-out instead of a lock, and the 1.5 T cases (tests/cases/logic_slow_reachable.json) still show ACQ handing over at the first synchronised slow 0.

**Hold exit judged before the hold ended.** The first hold case waited for the locked flag after clearing hold, but the flag stays up in HOLD, so the check passed before the sequencer had left HOLD. The case now waits for the state LOCKED.

**HOLD forgot the stopped clock.** Taking the stopped-clock rule out of the shared loss term, so that TRACK, CAL and LOCKED pause instead, also dropped HOLD's rule, and the hold case with a clock stop no longer flagged lol. HOLD now tests the stopped clock itself.

**Trim search a step off at a midpoint that needs no trim.** The third decision of the search set cal_fail but never moved the setting, so after 0, then +-2, then +-1 it could end only on -3, -1, +1 or +3, and the Python copies in the model and the logic bench did the same, so no case could see it. A midpoint within half a step of 0 ended at -1 or +1, a whole step (4 to 6 ps) off. The comparator's offset also entered as a bias, because every decision read spc_out in one order. Each decision now takes spc_out with spc_swap 0 and with spc_swap 1, so two equal readings mean balanced, and a balanced decision ends the search where it is taken. After three one-sided decisions the search keeps whichever of the last setting and its neighbour lies nearer 0, and the one Python copy in whitap/trim_search.py is run against the RTL module on every decision sequence.

**TRACK held a line that could never lock.** With band 0 at 1.5 T at the preset (tests/cases/logic_slow_reachable.json), ACQ cleared slow at about 1.26 T and handed over, but the band cannot reach T, so TRACK waited for lead = lag = 0 for good, with locked 0 and no lol, auto_relock or not. TRACK now gives up after 128 logic cycles (1.28 us, about five times the 0.21 to 0.24 us of TRACK in the lock from reset cases), raises lol, and searches the bands again with auto_relock or waits disarmed in LOCKED without it.

**hold ignored until TRACK.** WAKE, BAND and ACQ did not look at hold, so a hold written during start-up let the sequencer run on into TRACK, arm the PFD for one logic cycle and only then enter HOLD. The hold rule now sits beside the bypass rule for WAKE, BAND and ACQ. A hold from those states holds no lock, so it flags no lol and its release goes back through BAND. The rule had to stay outside ACQ's own branch, because tests/faults/acq_exit_early.patch edits that branch and needs its lines unchanged.

**Walker stepped while the line was stopped.** Nothing tied the walker's 40 ns step to a running line, so a PHASE write from 5 to 21 in PAUSE walked the pins 16 codes before the clock returned, and mux32, which retimes the select on its own output edges, took the whole jump in one switch. Stopping the walker in PAUSE alone was too late, because PAUSE comes 65 to 97 ns after a stop begins and two steps passed before it in the logic case. Stopping it on pd missed the edge that raises pd, because pd is a registered output and the walker still saw it low on that edge. The walker now stands still in PAUSE and from the entry into BYPASS, and each step also needs a toggle of the synchronised ph0_alive within its step period.

## Model bench

**Line plateaus read a bias that had not settled.** The first tuning-curve run stepped vctrl through the real bias on plateaus of five periods. With the bias before its rework, vcn and vcp followed vctrl with time constants of about 9 and 20 ns behind the stopped line's gate load, so each plateau read a delay between two controls. In a scratch run at tt band 0 read 2239 ps at 0.6 V, where the same line with vcn and vcp held at their settled values gives 1901 ps. The model bench now holds vcn and vcp with sources at the bias's DC values for each control, and measures the bias lag apart, from the group delay of vcn and vcp behind a small AC signal on vctrl.

**Plateaus ended before every segment had a clean edge.** Fixed plateaus of 3.4 ns lost points twice in a scratch run at tt. After a step that slows the line, the first edge to reach a deep segment came up to 1.5 periods after the step, and a change from band 2 at 0.35 V to band 3 at 0.85 V swallowed two pulses between phases 12 and 16. The line run now halts every eighth of a period in ngspice's pipe mode and moves on as soon as each of the eight segments has been crossed by an edge launched after the step, or gives up after four periods.

**Charge kicks that delivered almost no charge.** The first ISF run used 10 ps triangles with a 10 ps maximum time step. With 14 kicks on a node the solver stepped over the peak of some triangles, one kick delivered under 1% of its charge, and the ISF showed a notch. The kicks are now 20 ps trapezoids, each kick's charge is read back from a 0 V source in series, and a kick more than 5% off its nominal charge fails the run.

## Supply bench

**Supply jitter six times the stretch limit.** With 20 mV peak-to-peak of 50 MHz on vdd the locked core's clk_out moves 91.0 ps peak-to-peak against the reference grid (supply bench at tt on commit 2e96e15, loop closed), against 15 ps, while the same window without ripple reads 10.8 ps. vcp follows vdd almost point for point (20.8 mV peak-to-peak), so the PMOS sources of the delay cells keep their current, but each cell swings from rail to rail, so its delay moves with vdd: about 3 to 4 ps per mV over the line. vctrl moves only 5 mV. Holding the control (pump disarmed) gave 84.5 ps in an earlier plan of the bench (commit f0e4564), so the loop adds a little and is not the cause. A supply of its own for the line, or cells whose swing does not follow vdd, would be needed. Not fixed: supply_jitter is a stretch row and stays in signoff/pending with its figure.

**Supply bench stopped at its cap in CI.** The clean-clone CI run of commit a88557f stopped the supply bench at its 15-minute cap. Alone it takes 11.9 core-minutes (lock point 2.9, then the core deck at about 3.9 s a simulated ns over 142.5 ns), and beside the other benches on 8 cores it ran slower. One settle period instead of two saved 0.7 core-minutes, with the response changing by up to 7.8 ps from one ripple period to the next (repeat_ps, private run on the same tree), but with two the clean-clone CI run of commit 0117e8d read 20.1 ps, so the loop's own wander (9.6 ps peak-to-peak without ripple in that run) hides how far the response has settled, and this figure cannot choose between them. The bench keeps two periods, and its cap is 20 minutes. It stays over the 8 core-minutes planned for it (13.8 in that CI run).

## Interpolator layout

**Dummy-bank outputs shorted to vss.** The first match merged nde and ndl into vss. The device groups beside the end drivers took their vss rail from the trim bank row, whose devices are at most 0.6 um wide, while the groups hold 4 um caps, so their first drain track lay under the rail. Each row's rail now comes from its tallest group, and the layout script stops when a rail would cover a track.

**Tap diffusion too far from a contact (LU.d, LU.d1).** The tap rings had contacts on their two short sides only, so that device wires could leave over the long sides, and most of the long sides lay more than 6 um from a contact. A tie contact now sits in every gap between devices on both long sides.

**Contact bars at the resistor ring's corners (CntB.a, CntB.b2).** The array's ring is contacted on all four sides, and the contact rows of two sides met at each corner as bars. The rows on the long sides now stop 0.6 um short of the corners.

**Reference pair not held at T/8.** In the first layout every M2 track ran the full width of its cell, and mid carried 61 fF of wiring and c0 124 fF. The pair reached only 334 ps at 0.9 V at tt, against 312.5 ps. The tracks now end at their last connection, risers and port drops sit near their nets, the switches and band caps meet at the NMOS/PMOS boundary, and mid, out and in keep a free pitch on each side. That brought mid down to 10 fF and c0 to 26 fF.

**Midpoint late and ends misplaced.** With nm carrying about 10 fF more wiring than na and nb, and c0 and c1 as well as ra and rb 2 to 6 fF apart, the best trim was -2 or -3 at tt and ss missed 10 ps (12.4 ps at -3, and in another run 14.7 ps with the na to nb span 34 ps short of one cell). Metal3 plates over Metal2 tied to vss, at the free ends of the resistor row, now balance na, nm and nb within 0.5 fF. Their sizes were set from the extracted netlist, so they must be checked again whenever the routing changes. c1 had a plate as well until the floorplan below made c0 and c1 equal.

**End-to-end span off by band.** With every pair balanced, the na to nb span still differed from one cell delay by an amount that followed the band the bench picked: about 12 ps short at ss (band 0), 10 ps long at tt (band 1) and 21 ps long at ff (band 3), where the residual reached 10.003 ps. The trim moves only nm, so it cannot take this out. The schematic shows the same long span at tt (about 13 ps in band 2). The ra bus therefore runs on past its ramp cell, which shortens the span at every corner. Its length was set with the bench after the floorplan below. It is now 64 um, which leaves ra about 2.6 fF above rb. Shorter stubs left ff as the worst corner (7.6 ps at 48 um and 7.2 ps at 60 um), and a longer one would push ss further out, since the span there is already short. Note that the residual moves in steps with the trim setting that wins, so a few um of stub can change it by a picosecond either way.

**Reference pair slower than a matrix cell.** The second floorplan put the input buffer, xd0, xd1 and xl1 side by side in one row and the ramp cells in a second row of the same orientation. c0 crossed a whole dcell on Metal4 and reached xda through a Metal5 trunk, so it carried 26 fF, c1 the same with its plate, a 10 fF and ra and rb about 34 fF, where a phase node of the matrix carries an estimated 4 fF. The pair was about 1.3 times slower than a matrix cell. The bench held it in band 1 at 0.57 V at tt (band 2 at 0.56 V on the schematic) and in band 0 at 0.75 V at ss (0.50 V on the schematic), close to the 0.84 V top of the control window, and at ss the full matrix bench then found no edge pair.

The ramp row is now flipped, so the inputs of xda and xdr face the outputs of xd0 and xd1 across the gap between the rows, and xd0 and xd1 are mirrored about the middle like the ramps. c0 and c1 each drop to their ramp input on a short Metal5 trunk, and their Metal4 buses in the reference row are alike. The input buffer sits in the gap under xd0's input. xl1 sits flipped in the same gap under the PMOS end of xd1, 20 um further out than the mirror image of xd1's input, because the cell load's own input wiring is about 0.8 fF less than a dcell's. Inside the dcell, in runs between mid and out on the lower tracks, out has a second port on its lower track, the out caps sit next to the switches with the mid caps and balance loads outside them, and the PMOS band selects have a ring of their own at the NMOS end. The table gives the wiring from the extracted netlist.

| Net | Before (fF) | Now (fF) |
|---|---|---|
| c0, c1 | 25.8, 26.2 | 17.4, 17.4 |
| a | 10.0 | 6.9 |
| ra, rb | 34.6, 33.9 | 35.7, 33.2 |
| na, nm, nb | 17.9, 17.9, 17.7 | 17.5, 17.5, 17.6 |
| dcell mid | 9.9 to 10.2 | 10.2 to 10.3 |

The bench now holds the pair in band 1 at 0.53 V at tt, in band 0 at 0.63 V at ss and in band 3 at 0.55 V at ff, and the residual is 1.5 ps at tt, 7.2 ps at ss and 6.0 ps at ff. The pair is still slower than the schematic's. c0 and c1 cannot come down to a matrix node's 4 fF in this cell, because its input and output both sit near the NMOS/PMOS boundary, 18 to 20 um from the PMOS end, and xd0's output reaches xd1's input over about 40 um of Metal4. About 12 fF of each net is the cells' own wiring (8.5 fF on out and 2 fF on each input). mid stays at 10 fF, most of it on the gate track that joins the mid caps and balance loads on both sides of the boundary.

**Bus slots moved with the rows.** When the reference rows grew, the Metal4 slot search picked other slots in the trim row, because it compared unrounded positions, and trim_l0 ended beside nm, which rose by 2 fF. The slots are now rounded, so a row picks the same slots wherever it sits, nm keeps 1.2 um from other buses, and the na and nb plates were set again.

**No bus slot for the sense outputs.** The driver row's Metal4 slots were all taken by na, nb, nm, ra, rb and the dummy bank outputs, so the sense outputs could not get a bus there. They now drop on Metal3 to the top slots of the resistor row. The first try let sense_m take a slot lower down, and its drop passed 0.14 um from the Metal3 pad of a source resistor tap (M3.b). The sense outputs now pick their slots before the other nets of that row.

**Plates set again for the sense inverters.** With the sense inverters in place of the edge-shaping caps, na, nm and nb carried 20.9, 19.6 and 21.8 fF of wiring. Smaller plates (54 and 35 um2 instead of 72 and 66, about 0.08 fF per um2) brought them to 19.4, 19.4 and 19.2 fF, but the residual rose to 3.61, 9.62 and 5.74 ps at tt, ss and ff, against 1.99, 8.60 and 5.26 ps with the old plates, because at ss the lighter nb pulls iclk3 early. The old plates were kept. The sense buses of the ends were shortened by 10 and 2 um instead, which leaves the three sense outputs within 0.3 fF of each other, and the residual is 2.35, 8.72 and 5.32 ps.

**Reference search ran out of tries.** With the shortened sense buses the interp bench at ss could not hold the reference pair at T/8 within 0.2 ps in six tries (312.72 ps at 0.6258 V, 312.25 ps at 0.6263 V, 312.06 ps at 0.6274 V), because each point starts from a fresh operating point and its delay scatters by a few tenths of a ps. The search now has ten tries and held the pair at 312.42 ps. The tolerance is unchanged.

**Comparator reversed at ss on the line.** With the chopped comparator and the sense outputs on the row clocks, the mismatch bench ended ss sample 2 at +3 with cal_fail while the best setting was -2 (cal_error_steps 5). The sense midpoint read 11.6 ps late at setting 0 and 30 ps late at +3, yet every decision said early. The window counter, and with it the chop, was clocked on the fall of a. The spc bench drives its inputs at 50% duty with sharp edges, but on the line the sense outputs stay high for about 64% of the period and fall in about 200 ps, so at ss the input muxes switched while a, m and b were still falling and passed glitches into the slices. The counter now runs on the rise of b, one inverter later, when both pulses of the cycle have ended and all three inputs are high. The spc bench releases its reset before the first pulse pair, so its window still holds pairs 1 to 8.

**A clock edge at every release.** Moved to the rise of b, the counter's clock was still gated by rst_n in a NAND, which holds it low in reset. The mismatch bench releases the comparator 0.5 ns ahead of a fall of phase 0, while b is high, so every release made a rising edge and opened the window about 1.1 ns early, and all six samples stopped on a window of 7.5 to 7.65 cycles. The spc bench releases while b is low and did not show it. The clock slice's NAND now has its second input tied high, to keep its load like the other slices', and a second NAND with rst_n holds the clock high in reset, so a release makes at most a falling edge.

**Every node saved after the first probe.** The line sessions halt a transient with `stop when` and clear the old stop with `delete all` before each run. In ngspice that list also holds the `save` lines, so every fresh transient after the first (each band and vctrl probe of the lock search starts one) kept every node of the netlist, and a mismatch run grew to 5 to 6 GB. The save list now goes back before each run, and a fresh transient frees the earlier plots. The figures did not move: tt sample 2 of the mismatch bench on commit faab66b gave the same DNL of 0.0659 LSB and cal_error_steps of 1 as on commit b79a1ad, in 230 MB instead of 5.5 GB, and the loop bench at tt gave the same lock time, static error and wander as the CI run of commit a74015b. The loop bench starts one transient and only resumes it, so it never lost its save list.

**Mux run kept every node.** The mux deck had no save line and ran at about 1.9 s per simulated ns. Saving only the measured vectors gave 0.61 s per ns with the same plan (tt sample 1, 756 ns in 458 s).

**Mux duty read on the first pulse after a step.** At ss some down steps give a first pulse up to 1.2 points narrower than the settled one (code 26 of ss sample 2 read 49.44% right after its step against 50.61% settled). The duty is now read a period after the step, the down walk holds each code two cycles, and the first pulses are printed apart (step_duty_min_pct, step_duty_max_pct).

**Bypass round trips aimed at the wrong race.** bypass_enable falls about 218 ps after its clock, so trips placed where the bypass clock meets the sampling edge came no closer than 219 ps to the entry race. The first trip of the replay now times the clock switch, and the down walk's trips are placed from those delays at its two closest races (exit_margin_ps and entry_margin_ps, 0.3 to 31.5 ps on six samples).

**Enable overlap read from the operating point.** Both enables start high for 2.7 ns after the operating point, which printed as 2745 ps of overlap. The overlap is now read from the end of the settle cycles.

**Mux step ceiling.** Ceilings of 35, 50 and 100 ps cut the replay from 153 to 120 s, but moved the narrowest pulse by 1.6 ps, the duty by 0.2 points and the output rise from 66 to 113 ps. The replay stays at 25 ps.

**Lock probe taken on the plateau after the operating point.** The first two edges after the operating point pass at nearly the same delay (2474.4 and 2475.1 ps at tt sample 2), and only then does the delay grow by 13.6, 6.8 and 3.5 ps towards 2502.3 ps. The rebuilt mismatch bench took two changes under 1 ps as settled and locked 30.8 ps long, which put INL at 0.415 LSB. A lock probe now waits for the fifth edge and extrapolates the rest of the settling, which lands within 0.3 ps. On that sample INL moves 0.011 LSB and DNL 0.0004 LSB per ps of lock error.

**Comparator window missed at ss.** rst_n reaches the comparator's clock gate about 0.47 ns after the release at ss. A release 0.4 ns before the rise of b left the gated clock low for only 144 ps, so the window's run flip-flop missed it and the window opened a period late. The bench now releases 0.9 ns ahead, which makes a comparator cycle 10 periods.

**Comparator strobe too short.** spc_out stood at 1.051 V after a 0.8 ns strobe. The strobe is 1.5 ns again.

**One-cycle trim reads.** A single-cycle read of an untried setting after a jump of five settings was 0.12 ps off the two-cycle read, so the untried settings are read over two cycles after one period of settling.

**Select check read on a settling line.** With sel held at 5, phase 5 moves 1.6 to 5.7 ps against its neighbours between three and five periods after the operating point, at every corner. A one-way reading from three periods in carries that settling, which is where the earlier 2.0 to 3.9 ps at ss came from, and even from five periods in a one-way reading reached 3.2 ps at tt sample 2. The check now goes sel 5, 21 and back to 5 and takes the middle span against the two outer ones, so a linear settling cancels.
