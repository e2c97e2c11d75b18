# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are from schematic runs at typical unless a corner is named.

## Interpolator

**Row clocks compressed to 0.6 of their spacing.** The first interpolator used 1.6 kohm string resistors, far below the output resistance of the unit inverters. The string tied the end nodes together, so iclk1 to iclk3 came out 69, 116 and 171 ps after iclk0 instead of 96, 192 and 288 ps. The string resistors are now 10 kohm and the end nodes drive the row buffers through 5 kohm, the string's own source resistance at its taps.

**Midpoint early by 0.6 LSB.** The ramp cell of the early side was driven from the sharp input buffer and the late side from a starved cell, so the two ramps differed by more than one cell delay. Both ramp cells are now driven by starved cells (two reference cells in a chain), and the units see ramps longer than the cell spacing.

## Delay cell and bias

**Operating point needed gmin stepping.** The first band caps sat behind NMOS switches, which left their gate nodes driven only in subthreshold. Each band bit now drives the channel side of its caps through an inverter, so a selected cap sees vss and inverts, a deselected one sees vdd, and no cap node floats.

**Mirror branch 1x instead of 2x.** `ng=2` on a kit device only splits the same width into fingers. The width is now scaled with the finger count.

**Floor current 4.5 uA at tt and 7 uA at ff.** The floor device was too short. It is now 24 um long, for about 1.5 uA.

**Fastest band short of 500 MHz.** With the starving devices at twice the V-to-I current, band 0 at the top of the window reached only 439 MHz at tt, and larger switches did not help. The starving current is now five times the V-to-I current, which gives 602 MHz at tt. The slow corner still reaches only 432 MHz, which stays open.

## Charge pump

**Up and down currents 1.5 to 3.7% apart at the window ends.** A plain PMOS diode mirror cannot follow the different drain voltages and cascode output resistance. A half-size replica of both sources and a slow trim amplifier (1 pF pole) now hold the replica midpoint at vctrl, which leaves under 0.12%.

**Down pulse 72 ps longer than up.** The NMOS and PMOS steering pairs turn off at opposite ends of the gate swing, and the pass gate follows its input earlier than the inverter. The down pair is now driven from an or2, with the inverter and pass gate swapped and a wider pass gate.

**Power-down drew 24 uA.** Pulling vbp to vdd drove the PMOS trim pair backwards. Power-down now pulls vcasp high, which cuts every PMOS cascode.

**Preset settled slowly and 10 mV low.** The first divider used 2.6 kohm legs. The legs are now 1.9 kohm with a wider top switch.

## Detectors

**PFD both-on time 677 ps at ss.** The reset went through nand2, buf_1 and and2. It now comes from the flip-flops' Q_N through nor2_1 and nor2_2 with no delay cell, and the flip-flop's own reset-to-Q keeps the pulses long enough to leave no dead zone. Both-on time is 524 ps at ss.

**Lead and lag window of 85 ps.** With identical data and clock branches the sampler fired at about 85 ps, because the flip-flop decides well ahead of its clock. A nor2_2 clock stage slows the sampling edge and brings the window to about 65 ps at tt.

**Slow threshold above 1.45 T at ss.** A dlygate4sd2_1 plus buf_1 delayed the fld clock too far for 46% duty. Without the buf_1 the threshold is 1.40 to 1.45 T at ss and the lock margin still 203 ps at ff.

## Select mux

**Select switching late in its slot.** An early version hung twelve flip-flop clocks on the tree output and had a slow tree. The first-stage and request flip-flops now run from a buffered copy, and the group inverters were doubled.

## Spacing comparator

**Pulse B 9 ps shorter than pulse A.** The late copy of each phase was taken from the early node, and the dummy leg's gate did not switch when phase 4 rose. Each slice now has separate gates for the early and late edges.

**Latch always picked one side.** The latch outputs drove NOR set-reset gates whose load depended on the held state. Equal inverters now sit between the latch and a NAND set-reset pair.

## Loop bench

**No edge pair at the bottom of the window.** The first gain run stepped vctrl from 0.35 V, where only the floor current flows and the line delay passes several periods. The gain plateaus now step from the preset towards the lock point.

**Pump currents not printed.** ngspice drops a vector made with `let` when the next `op` starts a new plot, so the up current was lost. Each current is now printed straight after its own operating point.

## Spacing measurement

**Worst DNL picked by rounding.** A test with two equal and opposite DNL values left the signed worst to rounding. The test now checks each DNL value and the magnitudes, and the signed worst is tested on unequal values.
