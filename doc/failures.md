# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are from schematic runs at typical unless a corner is named.

## Interpolator

**Row clocks compressed to 0.6 of their spacing.** The first interpolator used 1.6 kohm string resistors, far below the output resistance of the unit inverters. The string tied the end nodes together, so iclk1 to iclk3 came out 69, 116 and 171 ps after iclk0 instead of 96, 192 and 288 ps. The string resistors are now 10 kohm and the end nodes drive the row buffers through 5 kohm, the string's own source resistance at its taps.

**Midpoint early by 0.6 LSB.** The ramp cell of the early side was driven from the sharp input buffer and the late side from a starved cell, so the two ramps differed by more than one cell delay. Both ramp cells are now driven by starved cells (two reference cells in a chain), and the units see ramps longer than the cell spacing.

## Charge pump

**Up and down currents 1.5 to 3.7% apart at the window ends.** A plain PMOS diode mirror cannot follow the different drain voltages and cascode output resistance. A half-size replica of both sources and a slow trim amplifier (1 pF pole) now hold the replica midpoint at vctrl, which leaves under 0.12%.

**Down pulse 72 ps longer than up.** The NMOS and PMOS steering pairs turn off at opposite ends of the gate swing, and the pass gate follows its input earlier than the inverter. The down pair is now driven from an or2, with the inverter and pass gate swapped and a wider pass gate.

**Power-down drew 24 uA.** Pulling vbp to vdd drove the PMOS trim pair backwards. Power-down now pulls vcasp high, which cuts every PMOS cascode.

**Preset settled slowly and 10 mV low.** The first divider used 2.6 kohm legs. The legs are now 1.9 kohm with a wider top switch.

## Loop bench

**No edge pair at the bottom of the window.** The first gain run stepped vctrl from 0.35 V, where only the floor current flows and the line delay passes several periods. The gain plateaus now step from the preset towards the lock point.

**Pump currents not printed.** ngspice drops a vector made with `let` when the next `op` starts a new plot, so the up current was lost. Each current is now printed straight after its own operating point.

## Spacing measurement

**Worst DNL picked by rounding.** A test with two equal and opposite DNL values left the signed worst to rounding. The test now checks each DNL value and the magnitudes, and the signed worst is tested on unequal values.
