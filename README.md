# Whitap

Whitap is a 32-phase analog delay-locked loop for the clock and strobe timing of a DRAM interface PHY, built as hard IP on IHP SG13G2 (1.2 V, sg13_lv devices, rppd and cap_cmim). It takes the PHY's 400 MHz clock and returns 32 phases 78.125 ps apart (1 LSB = T/32), and a 32:1 select picks the strobe phase. The phases come from a matrix delay line: four rows of eight current-starved cells, led by three dummy cells and closed by two, whose outputs are tied together by rppd averaging resistors. An initial interpolator places the four row inputs one LSB apart, and a charge-pump loop sets the starving current so that phase 32 lands on the next edge of phase 0. Start-up logic in SystemVerilog searches the band, hands the pump from the false-lock detector to the PFD, flags lock and loss of lock, calibrates the interpolator's trim and runs the modes.

```
clk_ref -> rx -> interp --iclk0..3--> matrix (4 rows x [3 dummy + 8 + 2 dummy], rppd averaging)
                 trim_e/trim_l            |  vcn vcp band[1:0]        |                  |
                                        bias <- vctrl <- lf          mux taps 0..31     sense taps -8 0 2 4 14 17 32
                                          |         ^                  |                  |
                                          +-ibias-> cp <- up/dn <- pfd (-8, 0, 17, 32), up_acq <- fld (0, 4, 14)
                 sense a, m, b -> spc                                  |                  clkmon (0)
                                              mux32 (Gray select retimed, glitch-free bypass) -> obuf -> clk_out (100 fF)

logic (clk_cfg 100 MHz, APB): band, preset, acq, arm, pd, bypass, trim, sel, spc_rst, spc_strobe, spc_swap
                              reads lead, lag, slow, spc_out, ph0_alive through two-flop synchronisers
```

## Results

One line for each row of the specification. The interpolator is the one drawn block, and every bench of `signoff/whitap.toml` simulates its extracted layout (capacitance only), as its own configuration does. Every other block is a schematic, and the model's figures are marked as such. The run that made each figure is named in the detailed sections below. The figures of the line bench are from `signoff sim signoff/whitap.toml line --corner tt` (and ss, ff, and ff with `--at temp=105 --at vdd=1.14` and `--at vdd=1.26`) on commit 949a3d3, those of the loop bench and loop_bandwidth, random_jitter and lock_from_reset from the clean-clone CI run of commit d858903 (the detailed sections give the runs of commit 6e01fde, before the band caps changed), spc_resolution from `signoff sim signoff/whitap.toml spc --samples 2` at each corner on commit bc3cfef, interp_residual from `signoff run signoff/interp.toml` on commit 949a3d3, those of the logic bench from its own run on commit 6843987, those of the flow bench from `make flow` on commit a88557f, those of the switch bench from `signoff sim signoff/whitap.toml switch --corner tt` (and ss, ff) on commit 0b17b99, and supply_jitter from the clean-clone CI run of commit 0117e8d. The mismatch figures, output duty and narrowest pulse included, are from the last run of all 15 samples, `make mismatch` on commit 79a182b, when the bench still ran outside CI with the comparator on the line (samples 1 to 5 at each corner, schematic line with the extracted interpolator, its taps replayed into the schematic mux32 and obuf). The bench is in `signoff/whitap.toml` from commit 76c9030, and the samples run since are in the mismatch section.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_low (MHz) | 300 or less | 186.2 | 165.2 | 222.7 | line bench, extracted interpolator | met |
| range_low_hot (MHz, project row) | 300 or less | | | 274.2 at 1.14 V, 287.2 at 1.26 V | line bench at ff and 105 C, extracted interpolator | met |
| range_high (MHz) | 500 or more | 731.9 | 532.2 | 997.9 | line bench, extracted interpolator | met |
| band_overlap (%) | 10 or more | 74.1 | 64.9 | 76.0 | line bench, extracted interpolator | met |
| dnl (LSB, after trim, 5 samples) | 0.5 | 0.082 | 0.077 | 0.090 | mismatch bench on commit 9181328, samples 1 to 5, extracted interpolator | met on 15 samples, pending (outside CI) |
| inl (LSB, after trim, 5 samples) | 0.6 | 0.085 | 0.075 | 0.101 | mismatch bench on commit 9181328, samples 1 to 5, extracted interpolator | met on 15 samples, pending (outside CI) |
| inl_stretch (LSB) | 0.3 | 0.085 | 0.075 | 0.101 | mismatch bench on commit 9181328, samples 1 to 5, extracted interpolator | stretch, met on 15 samples |
| interp_residual (ps, signoff/interp.toml) | 10 | 4.61 | 1.99 | 6.83 | interp bench, extracted layout | met |
| start_error (ps) | 250 or more | 318.6 | 307.0 | 324.2 | loop bench, extracted interpolator | met |
| lock_typical (ns) | 250 | 49.9 |  |  | loop bench, extracted interpolator, settled run | met |
| lock (ns) | 250 | 49.9 | 85.1 | 67.1 | loop bench, extracted interpolator, settled run (10 ps band) | met |
| lock_held (ns) | 50 or more | 82.6 | 77.4 | 70.4 | loop bench, extracted interpolator, settled run (10 ps band) | met |
| static_phase_error (ps) | 30 | 5.5 | 3.2 | 7.3 | loop bench, extracted interpolator, last 20 cycles of the settled run | met |
| static_phase_error_hot (ps, project row, signoff/long/whitap.toml) | 30 | | | 9.6 at 1.14 V, 21.1 at 1.26 V | loop bench at ff and 105 C, `make crossings` on commit d858903, extracted interpolator, last 20 cycles of the settled run | met, outside CI (loop-crossings) |
| model_agreement (%) | 20 | 10.5 | 7.7 | 5.0 | loop bench against the model | met |
| power_analog (mW, stretch) |  | 6.89 | 5.48 | 10.23 | loop bench, extracted interpolator | printed |
| lock_wander (ps, stretch) | 5 | 1.71 | 1.91 | 2.12 | loop bench, extracted interpolator, last 20 cycles of the settled run | stretch, met |
| pd_current (uA, stretch) | 10 | 0.14 | 0.50 | 0.36 | loop bench, pd and preset high, clk_ref low | printed |
| calibration (steps, 5 samples) | 1 | 3 (4 of 5 over 1) | 2 (2 of 5 over 1) | 3 (3 of 5 over 1) | mismatch bench on commit 9181328, samples 1 to 5, extracted interpolator | missed, pending |
| spc_resolution (ps of interval difference, project row) | 8 | 6.0, 5.7 | 5.4, 6.0 | 4.6, 4.8 | spc bench, samples 1 and 2 of 2 copies, schematic | met |
| lock_from_reset (us) | 2 | 0.84 | 0.88 | 0.79 | logic RTL around the model | met |
| loop_bandwidth (MHz) | 20 | 11.7 | 6.8 | 17.9 | model | met |
| random_jitter (ps rms) | 5 | 4.07 |  |  | model, estimate from .noise and simulated sensitivities | met |
| duty_cycle (%, 5 samples) | 47 to 53 | 48.71 to 51.65 | 48.06 to 52.44 | 49.37 to 51.74 | mux replay of the mismatch bench on commit 9181328, samples 1 to 5, 50% reference | met on 15 samples, pending (outside CI) |
| glitch_free (ps, 5 samples) | 1000 or more | 1127 | 1112 | 1120 | mux replay of the mismatch bench on commit 9181328, samples 1 to 5 | met on 15 samples, pending (outside CI) |
| supply_jitter (ps, stretch) | 15 | 96.1 | | | supply bench, loop closed, 20 mV peak-to-peak of 50 MHz on vdd (9.6 without ripple), extracted interpolator, clean-clone CI run of commit 0117e8d | missed, pending (supply-jitter) |
| bypass_stopped_pulse (ps, project row) | 1000 or more | 1198 | 1190 | 1210 | switch bench, mux32 and obuf on tap stand-ins, schematic | met |
| bypass_stopped_missing (cycles, project row) | 0 | 0 | 0 | 0 | switch bench, mux32 and obuf on tap stand-ins, schematic | met |
| logic_bench (failures) | 0 | 0 | | | logic bench, RTL around the model (commit 6843987) | met |
| logic_cases | 8 or more | 50 | | | logic bench (commit 6843987) | met |
| logic_reset (unknown outputs) | 0 | 0 | | | Icarus reset test | met |
| power_logic (mW, stretch) | | 1.00 | | | flow bench, routed logic at typical, gate-level activity of a locked run (commit a88557f) | printed |
| setup_slack_slow, setup_slack_fast (ns) | 0 or more | 1.70, 1.88 | | | flow bench, routed logic with its extracted parasitics, 5% derate (commit a88557f) | met |
| hold_slack_slow, hold_slack_fast (ns) | 0 or more | 0.34, 0.110 | | | flow bench, routed logic with its extracted parasitics, 5% derate (commit a88557f) | met |
| route_violations, antenna_violations | 0 | 0, 0 | | | flow bench, routed logic (commit a88557f) | met |
| power_total_mw (goal) | 10 | 7.89 (6.89 analog, 1.00 logic) | | | loop bench (CI run of commit d858903) and flow bench (commit a88557f) | met |

## Getting started

The project needs `signoff` (the project's sign-off tool, on PATH), ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog, and Python 3.11. The Python packages are pinned in `requirements.txt` (NumPy, SciPy, matplotlib, pytest, cocotb 2.1.0 and cocotbext-apb 1.1.0), and every make target that needs them installs them first. `signoff` is the only judge of the specification's rows, and only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows stay open it ends with `SIGNOFF OPEN`.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, regenerates `circuits/matrix.spice` and checks it against the committed copy, draws the interpolator, runs pytest, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make layout` | draws the interpolator with `scripts/layout_interp.py` (KLayout with the PDK's PCells) into `build/interp/interp.gds` |
| `make flow` | runs the logic through the stock OpenROAD flow for ihp-sg13g2 into `build/flow` and prints its timing, rule and power figures |
| `make layout-plot` | redraws `doc/interp_layout.png` from the drawn interpolator |
| `make flow-plot` | runs the flow and redraws `doc/logic_layout.png` from the routed logic |
| `make lock` | runs the loop bench at typical and plots its lock transient into `doc/lock_transient.png` |
| `make line`, `make pfdcp` | the line bench at every corner, the detector and pump bench at ss |
| `make crossings` | the loop bench at ff and 105 C with 1.14 and 1.26 V, the row static_phase_error_hot of `signoff/long/whitap.toml`, outside CI |
| `make mismatch` | the mismatch bench of `signoff/long/whitap.toml`, every corner and its 5 samples, outside CI (11 to 15 core-minutes a sample, about 30 minutes of wall time on 7 cores) |
| `make select`, `make input-duty`, `make mux` | the select check, the mismatch bench at 47% and 53% reference duty, and the mux development bench, all from `signoff/long/whitap.toml` and outside CI |

`.ci/run` installs what it needs (make, git, Icarus when it is missing, the Python packages) and calls `make test`.

### Run times

Core-minutes of each bench, measured on this 8-core machine. CI runs the benches of `signoff/whitap.toml` at three corners and reruns the faulted rows at three corners.

| Bench | One corner or sample | In CI |
|---|---|---|
| loop (block runs, the transistor loop at a 12.5 ps step until settled or its cap, power-down deck beside it) | 24.3, 27.4 and 25.6 at tt, ss and ff (25 to 28 minutes of wall time) in the clean-clone CI run of commit dd0b244; 22 planned | 77.3 |
| crossings (`make crossings`, the loop at ff and 105 C with 1.14 and 1.26 V, outside CI) | 27.6 and 36.6 in the clean-clone CI run of commit 2a80df6, when they ran in CI | not run |
| model (block runs, pump runs beside them in two threads, noise runs at tt only, logic around the model) | 6.4, 5.9 and 6.1 at tt, ss and ff in the CI run of commit dd0b244 (225 to 260 s of wall time) | 18.3 |
| line (tt, ss, ff and ff at 105 C with 1.14 and 1.26 V) | 3 to 4 | about 17 |
| spc (two comparator copies, the release sweep on one copy, six preamplifier and latch copies a sample) | 1.6 to 1.9 a sample (commit bc3cfef), of which the sweep 0.5 to 0.75; two samples a corner | about 11 |
| pfdcp deck (`make pfdcp`, outside CI; the pump runs of the model bench replace it in CI) | about 1 | not run |
| logic | 1.2 (no corner, commit 40ec549) | 1.2 |
| faults (line and model at three corners, logic) | | about 30 (247 s of wall time in the CI run of commit dd0b244) |
| interp configuration (DRC, LVS, extraction, its bench at three corners, its fault) | bench 4 to 6 minutes of wall time a corner at low priority, DRC 15.6 (commit dd0b244) | about 25, at low priority beside the loop |
| flow (synthesis, place, route, timing at slow and fast, power run) | 4.5 (no corner, commit a88557f; 4.0 to 5.2 on commit 4788716); 4.9 in the CI run of commit dd0b244 | 4.9 |
| switch (mux32 and obuf on tap stand-ins, 992 simulated ns) | 7.5, 7.1 and 8.0 at tt, ss and ff alone (commit 0b17b99); 7.6, 7.7 and 9.0 (wall time of one core) in the CI run of commit dd0b244 | 24.3 |
| supply (lock point on the line deck, then dll_core over 142.5 simulated ns, tt only) | 11.9 alone (commit 2e96e15); 15.5 (962 s of wall time) in the CI run of commit dd0b244; 8 planned | 15.5 |
| pytest | under 10 s | |
| mismatch (outside CI; line deck, comparator replay, mux replay) | 11.2 to 15.0 a sample on commit 9181328 (band search 1.0 to 3.5, lock 0.8 to 2.4, recording 3.6 to 4.1, comparator replay 0.7 to 2.3, mux replay 4.3 to 4.7), 5 runs sharing the machine | not run, its 15 samples took 194 |
| select (outside CI; band search, lock and the select check in the mux32 deck) | 4.7 at tt on nominal devices (commit 319ecef); the check alone took 1.3 to 1.9 on commit 79a182b | not run |
| mux development bench (outside CI; its own line run and the replay) | 4 to 5 and 3.1 to 3.4 a sample (commit 5a5954c); 4.5 to 5.5 and 3.9 to 4.8 on commit 4db8ca6, wall minutes with other runs sharing the machine, 15,900 to 16,600 time points a replay (the step reading adds no simulated time: 16,383 on tt sample 2 before and after it) | not run |

The clean-clone CI run of commit dd0b244 exited 0 after 32.5 minutes on 8 cores and used 194.5 core-minutes of user and system time in all, against the 250 allowed. The ss loop, 28 minutes of one core, is its critical path, so a machine 1.8 times slower a core would need about 59 minutes. The loop and model figures are each bench's own `core_minutes` in the runs named in their rows, the logic figure is the core time of `signoff sim signoff/whitap.toml logic` on commit 40ec549 (1.2 core-minutes), and the spc figure is the user time of `signoff sim signoff/whitap.toml spc --samples 2 -j 2` at each corner on commit bc3cfef (3.8, 3.7 and 3.1 core-minutes at tt, ss and ff); the line, faults and interp rows are estimates from earlier runs. The run of c0fe2d4 took about 20 minutes of wall time on 8 cores: 13.1 minutes for the benches of `signoff/whitap.toml`, which wait for the loop at ss, and 3.0 for its faults, with `signoff/interp.toml` on one core beside them, so about 100 core-minutes in all against 200. It ended SIGNOFF OPEN for whitap and SIGNOFF PASS for interp, caught all four faults and exited 0. The loop ran at 3.1 to 4.4 s a simulated ns. The loop at ss takes 13.2 of its 22 core-minutes. At its 12.5 ps step (commit 9017050) the loop runs at 7.2 to 8.6 s a simulated ns, and its ss corner takes 25 to 26 minutes of wall time, which will set the length of a CI run; none has been made on it yet.

The clean-clone CI run of commit a88557f, the first with the switch, supply and flow benches, failed after 1481 s: the switch bench found a 142 ps pulse at ff, and the supply bench passed its 15-minute cap (both in `doc/failures.md`). The clean-clone CI run of commit 0117e8d exited 0 after 1277 s (21.3 minutes) on 8 cores: 978 s for the benches of `signoff/whitap.toml`, 283 s for its faults, SIGNOFF OPEN for whitap with only rows of `signoff/pending` open, SIGNOFF PASS for interp, and all four faults caught. The loop, model, supply, switch and flow figures of that run in the table above are each bench's own core-minutes or, for the single-threaded switch, its wall time; with the line, spc, logic, faults and interp estimates the run comes to about 150 core-minutes, a sum and not a measured total. The switch bench first drove all 32 taps and cost 14.1 and 13.5 core-minutes at tt and ss over 1032 simulated ns (ff passed its 15-minute cap), because with the line running the taps' breakpoints took 174 time points a simulated ns against 26 with the line still; it now moves only the five taps it selects.

The clean-clone CI run of commit 276b124 (`git clone`, empty HOME, `CI=true bash .ci/run` under `/usr/bin/time`) exited 0 after 1215 s (20.3 minutes) on 8 cores: 968 s for the benches of `signoff/whitap.toml` and 232 s for its faults, with `signoff/interp.toml` beside them. It ended SIGNOFF OPEN for whitap with only rows of `signoff/pending` open, SIGNOFF PASS for interp, and caught all four faults. Its user and system time together came to 135.8 core-minutes, the first measured total, against the sum of about 150 estimated before. The loop took 14.9, 15.5 and 13.0 core-minutes at tt, ss and ff, the model 2.7, 2.3 and 2.7, supply 13.3 and flow 4.5. The interp bench printed sense_offset_steps of -0.09, 0.54 and 1.27 at tt, ss and ff, as in its own run of commit 4a8fce6. The run of commit e65665a, which added these figures, exited 0 after 1190 s (977 s for the benches, 198 s for the faults) with the same verdicts and 136.0 core-minutes; the run table above takes its per-bench figures, and the line, spc, logic and interp rows remain estimates.

The clean-clone CI run of commit f02d807, the first with the whole loop run at a 12.5 ps step, the band-scaled pump and the PFD's flag, exited 0 after 1726 s (28.8 minutes) on 8 cores: 1518 s for the benches of `signoff/whitap.toml` and 191 s for its faults. It ended SIGNOFF OPEN for whitap with only rows of `signoff/pending` open, SIGNOFF PASS for interp, and caught all four faults, in 162.2 core-minutes of user and system time. The three loop corners took 66.3 core-minutes against 44.6 at the 50 ps step and settled at 150, 177.5 and 130 ns, the model bench 15.4 against 8.4, supply 12.7 and flow 4.4. The ss loop sets the wall time, so a CI run now ends within about a minute of its 30, and on 2 cores it would take about 85 to 90 minutes.

## Blocks

One block a file in `circuits/`, hand-written SPICE with the reason for each size beside the device. `circuits/matrix.spice` is generated by `scripts/gen_matrix.py` and committed with it.

| Block | Function | Port list |
|---|---|---|
| rx | two-inverter clock receiver | in out |
| dcell | two current-starved inverters at 8 I, balance load on the internal node, band caps half NMOS and half PMOS switched by band0 (1x) and band1 (2.5x) | in out vcn vcp band0 band1 |
| matrix | 4 rows of 13 dcells, rppd averaging chain from phase -8 to 43, mux taps, and sense taps that drive four equal buffers each (PFD flop, other users, a spare with the load of an spc input, clock monitor) | iclk0..3 mtap0..31 p0a p32a p0 p4 p14 p17 p32 pm8 p0m vcn vcp band0 band1 |
| interp | row clocks one LSB apart: two reference cells, ramp cells, inverter interpolator for iclk2, rppd string for iclk1 and iclk3, matched sense outputs on iclk0, iclk2 and a copy of the row chain on the late end for the spacing comparator; drawn by `scripts/layout_interp.py` | clk iclk0..3 sense_a sense_m sense_b trim_e0 trim_e1 trim_l0 trim_l1 vcn vcp band0 band1 |
| trimbank | 2-bit binary tristate inverters beside the midpoint driver, off-state clamps | in out code0 code1 |
| pfd | kit flip-flop PFD armed on phase 17, down output gated by a flag that the early tap (phase -8) sets and phase 17 clears, up output through a matching gate tied high, lone-pulse cut after 1.0 to 1.8 ns, lead and lag samplers | ph0a ph32a ph0 ph17 ph32 ph_early arm up dn lead lag |
| fld | slow sampler on delayed phase 0, up-only acquisition pulse | ph0 ph4 ph14 acq slow up_acq |
| clkmon | input inverter and 4-bit ripple counter on phase 0's own sense buffer, 25 MHz ph0_alive | ph0 ph0_alive |
| cp | cascoded current-steering pump with a unity-gain buffer on the idle branch, identical or2 fronts on both steering drives, input diode widened by band legs so the current falls with the band code, preset divider gated by pd | up dn up_acq preset pd band0 band1 ibias vctrl |
| lf | 1.7 pF of cap_cmim | vctrl |
| bias | V-to-I converter with 3.9 kohm rppd degeneration and floor current, vcn diode and vcp replica at the cell's own 8 I, pump copy | vctrl vcn vcp ibias pd |
| spc | spacing comparator on the interpolator's sense outputs: transmission-gate swap and chop at the inputs, cascoded matched currents onto two caps for 8 cycles with the legs exchanged every cycle, preamplifier and strobed latch, reset release retimed on the fall of b, reference cut by pd | a m b swap spc_rst spc_strobe spc_out pd |
| mux32 | Gray-ordered transmission-gate tree, Gray select from the logic sampled as it is and retimed on the output edge, glitch-free bypass switch whose tree side pd clears once pd has lasted about 27 ns with the line still | tap0..31 clk_bypass sel0..4 bypass pd out |
| obuf | three tapered inverters into 100 fF | in clk_out |
| dll_core | the top level | see below |

Every subcircuit ends with `vdd vss`. The ports of dll_core, in netlist order:

| Port | Direction | Meaning |
|---|---|---|
| clk_ref | in | 400 MHz reference, 50% duty; clk_out's duty follows it, so the output duty row holds at 50% (see Reference duty) |
| clk_out | out | selected phase, 100 fF load |
| band0, band1 | in | band code, 0 fastest |
| preset | in | ties vctrl to vdd/2 |
| acq | in | hands the pump to fld, which only pumps up |
| arm | in | enables the PFD from the next rising edge of phase 17 |
| pd | in | powers the bias, pump, preset divider and spacing comparator down, and clears mux32's tree side so that bypass completes with the line stopped |
| bypass | in | selects clk_ref through the glitch-free switch |
| trim_e0, trim_e1, trim_l0, trim_l1 | in | midpoint trim, early and late |
| sel0 to sel4 | in | selected phase, reflected Gray code (sel4 is binary bit 4), each from a logic flip-flop, so exactly one changes a step |
| spc_rst, spc_strobe | in | spacing comparator reset and decision |
| spc_swap | in | spacing comparator order |
| lead, lag, slow, spc_out, ph0_alive | out | to the logic; with spc_swap low, spc_out is 1 when the interval from sense_a to sense_m is the longer one, and with spc_swap high when it is the shorter one |
| vdd, vss | supply | one supply |

## How the loop is set

The line delay D is eight cell delays. The bias turns vctrl into a current I through a 3.9 kohm rppd, and every starving device carries 8 I. Part of each cell's delay does not scale with I, so each band follows D = a + b / I closely (a scratch run with three plateaus a band at ss left a fit residual under 0.2%). Adjacent bands differ by 1.1 to 1.2 : 1, and the 2.5x bit makes the slowest band reach 300 MHz at ff and 105 C while the fastest band reaches 532.2 MHz at ss. The band caps are long and narrow (1 um), because a selected cap adds its whole gate area while a deselected one still loads the node with its overlap, which follows the width and slows the fastest band.

One pump pulse of width e moves D by beta e with beta = Icp |Kdl| / C. With D = a + b / I, |Kdl| is (T - a) / I times the converter's transconductance, so at a lock point beta is (Icp / I) (T - a) over the converter's effective resistance and C. It hardly depends on the band at a given reference, but it is larger at ff than at ss, because the converter, the fixed delay a and the filter's MIM capacitance all move with the corner. The filter was sized from the model, so that the closed-loop bandwidth at every band's lock point in the window, from 300 to 500 MHz, stays under 20 MHz at ff. That gives 1.7 pF. vcn and vcp follow vctrl with a pole near 27.0 MHz at ss and 41.0 MHz at ff.

At 400 MHz the corner picks the band (band 0 at ss, 2 at tt, 3 at ff), so the pump current is scaled with the band code to hold beta close over the corners. Three legs switched by band0 and band1 widen cp's input diode, and every current in the pump, its cascode and hold-buffer bias included, follows the diode. The model bench measures each band's currents over the window in its pump deck and runs the model on them. Band 0 runs at about 1.1 times the bias copy, and bands 1, 2 and 3 at 0.95, 0.85 and 0.59 of band 0 (0.588 at tt, 0.594 at ss, 0.580 at ff at the kept band's lock control).

Band 0 cannot be raised much further. The figures below are from `signoff sim signoff/whitap.toml model --corner tt --out build/signoff/final_model_tt` (and ss, ff) on commit b4f39f8, model on block runs of the schematic with the extracted interpolator in the line runs, and those of the plain copy from the model bench of a signoff run in a clean clone of commit f2cd77b. On the plain copy band 0 locks at ff at 450 to 500 MHz with a beta of 0.14 to 0.15, 2.3 times what it has at ss at 400 MHz, so a band 0 current that brought ss up to 0.1 would put the ff bandwidth near 26 MHz (the model on that run's parameter files with band 0's currents scaled). The spread is therefore mostly taken out of bands 2 and 3, and beta at ss only rises from 0.065 to 0.071, short of the 0.1 to 0.13 that would let the ss loop settle within its run.

| Figure | tt | ss | ff |
|---|---|---|---|
| kept band and its lock control at 400 MHz (V) | 2, 0.531 | 0, 0.470 | 3, 0.478 |
| pump current at that point (uA) | 39.7 | 31.3 | 27.6 |
| beta at that point | 0.094 | 0.071 | 0.103 |
| beta there with the plain copy | 0.100 | 0.065 | 0.160 |
| bandwidth at that point (MHz) | 7.6 | 5.7 | 8.3 |
| worst bandwidth over every band's lock point (MHz) and where | 11.4, band 0 at 360 MHz | 6.9, band 0 at 300 MHz | 18.3, band 0 at 480 MHz |
| the same with the plain copy | 10.3, band 1 at 320 MHz | 6.1, band 0 at 300 MHz | 17.8, band 3 at 300 MHz |
| model step from -375 ps: lock (ns), overshoot (ps) | 87.5, 0 | 115, 0 | 77.5, 0 |
| largest up and down mismatch at any band's lock point (%) | +1.22 | +1.37 | +1.07 |
| lock from reset (us) | 0.82 | 0.87 | 0.81 |

The kept betas now lie within 1.44 to 1. The error's time constant T / beta at ss falls from 38 to 35 ns in the model, and ff locks more slowly than before (77.5 against 42.5 ns in the model), with its bandwidth at lock now a fifth of the bias pole instead of a third. The acquisition pulses go through the same pump, so each ACQ cycle moves vctrl by Icp times the fld pulse over C: at the kept band's lock control 4.3 mV at tt, 3.1 mV at ss and 3.3 mV at ff, against 4.6, 2.8 and 5.2 mV with the plain copy. Lock from reset is unchanged within 10 ns. On transistors (loop section below) the ss run settles at 177.5 ns against 195 ns on the plain copy, and the ff lock no longer rings: it passes its final value by 2.4 ps (0.8% of the step) where the plain copy undershot by 12.9 ps (4%). The PFD and pump runs beside the model bench hold ibias at 40 uA and tie the band pins to band 0, the highest current (44.8 uA at tt). There the balance reads +0.72, +3.33 and -0.53 ps at tt, ss and ff (model bench on commit 6e01fde).

The sequencer probes the bands from the fastest at the preset (vdd/2). It stops at the first band that reads slow and keeps the slowest band that read fast, so the lock lies below the preset in every corner (about 0.48 to 0.55 V at 400 MHz). The loop bench keeps its band by the same rule, then presets vctrl where that band sits 330 ps from lock, on the side for which the model predicts the shorter lock.

A loop is locked when its error has settled. The loop bench therefore runs its transient in steps (ngspice in pipe mode) and stops once a settle test passes over the last 20 reference cycles, or at a cap 30 ns after the model itself would pass the test (235 ns at most). A window passes when the slope of a straight-line fit is under 0.05 ps/ns and every two-cycle mean lies within 1 ps of that line. A 10 ps sine of any period from 50 to 165 ns fails it at every phase tried (tests/test_loop.py), and so does a ramp of 0.06 ps/ns. The run is settled once such windows have passed for 50 ns. lock_ns is the time until the error stays within 10 ps of the mean of the last 20 cycles, and held_ns the time from there to the end of the run, both on the one error trace from the release of the preset. A run that reaches its cap unsettled says so and prints neither lock_ns, held_ns, spe_ps nor wander_ps, so their rows fail.

At a 50 ps time step (50 steps a cycle) the simulator itself adds 2 to 5 ps of error from one cycle to the next, and the loop integrates it like noise into 8 to 14 ps of wander, so no corner passed the test. The whole run is therefore made at a 12.5 ps step (200 steps a cycle), which costs 7.2 to 8.6 s a simulated ns against 4.6 and 5.5 at 50 ps at tt and ff in the pull-in described next. We also tried a pull-in at 50 ps followed by a fresh transient at 12.5 ps from the pull-in's vctrl (commit 6b40996). It cost as much, because the fine part still needs its own start, the join's transient and the 50 settled ns, and the fresh line started 15 to 35 ps away from where the pull-in had left it, so the join put a step into the error (`doc/failures.md`).

The static phase error is measured by parts in the loop run itself, over the last 20 cycles: the skew of the two buffered paths into the PFD (spe_tap_skew_ps), the PFD's own offset between its clock pins and the width difference of up and dn (spe_pfd_ps), the pump's offset from that width difference to the charge into the filter (spe_pump_ps) and the filter's net charge per cycle (spe_filter_ps). The parts add up to the final error, so what they leave is zero by construction. A third dummy cell leads every row, so phase 0 no longer carries the row clocks' sharper edges, and the sense taps of phases 0 and 32 carry the same buffers and loads. The PFD and pump alone, on ideal edges with vctrl and ibias held, balance within 5 ps at every corner (+0.72, +3.33 and -0.53 ps at tt, ss and ff, model bench on commit 6e01fde).

The pump's steering switches set most of the pump's part. Each switch carries its channel charge and its source node's charge between hold and vctrl as it turns, and how that charge splits follows the corner, the temperature and the hold buffer's offset, which runs from about +12 to -25 mV over the window and is 3 to 5 mV higher hot than cold at ff. The switches are therefore small (7.5u PMOS, 1u NMOS). The PMOS width centres the balance, about -4 ps a um, and the NMOS width sets its spread over corners and temperature. In scratch runs of the model bench's balance plan at each corner's kept band and lock control, with ibias from the bias, the balance is -1.2, +0.6 and -0.8 ps at tt, ss and ff, -14.8 and -13.6 ps at ff and 105 C at 1.14 and 1.26 V, and -9.6 ps at ss and -40 C. The hot fast crossing is the far end, and the project row static_phase_error_hot of `signoff/long/whitap.toml` holds the loop there to the same 30 ps (`make crossings`, outside CI for its cost).

The 32 output steps are read on the line phases that feed the mux taps, phases 0 to 31 and the wrap step from phase 31 to the next phase 0, with the LSB taken as T/32 of clk_ref. The wrap step carries the whole static error.

## Start-up logic

`rtl/` holds one module a file: `whitap_sequencer`, `whitap_synchroniser`, `whitap_lock_monitor`, `whitap_trim_calibration`, `whitap_phase_walker`, `whitap_registers` and the top `whitap_logic`. Everything runs on clk_cfg at 100 MHz, which may be exactly a quarter of clk_ref, and lead, lag, slow, spc_out and ph0_alive enter through two-flop synchronisers.

The walker steps the select one code every 4 logic cycles, the short way round, and holds it in Gray code in the flip-flops that drive sel0..sel4, so one pin changes a step and mux32 samples the pins as they are. It steps only while the line runs. It stands still in PAUSE and from the entry into BYPASS (4 cycles ahead of pd), and every step also needs a toggle of the synchronised ph0_alive within its own 4 cycles, which a running line gives every 16 to 27 ns from 500 to 300 MHz. This matters because mux32 retimes the select on its own output edges, so codes walked during a stop would reach clk_out in one jump once the clock returned. The sequencer sees a stop only 65 to 97 ns after it begins, and in that time the ph0_alive rule lets at most one step through, a one-pin change that mux32 takes as an ordinary step. A PHASE written during a stop therefore walks from TRACK on. Entering RESET clears all five pins at once, a cycle after pd.

| State | Action | Leaves when |
|---|---|---|
| RESET | pd, preset low, band, trim and sel 0 | enable |
| WAKE | pd low, preset on, fastest band | ph0_alive toggles |
| BAND | probes each band at the preset for 10 logic cycles, from the fastest | the first band that reads slow, or the slowest: the slowest band that read fast is kept, or the fastest |
| ACQ | preset off, acq on, fld pumps up | the synchronised slow reads 0 (TRACK), or after 64 logic cycles with lol |
| TRACK | acq off, arm on | lead = lag = 0 for 16 cycles: locked, then CAL if cal_en is set and no search has finished since the last band search, else LOCKED; no lock after 128 logic cycles: lol, then BAND with auto_relock, else disarmed in LOCKED; ph0_alive still for 6 cycles: PAUSE |
| CAL | up to three spc decisions, each in both orders, over the 7 trim settings | cal_done, or cal_fail when the search ends at -3 or +3 still one-sided; ph0_alive still for 6 cycles: PAUSE, and bypass or hold likewise, with the last finished setting restored; lead, lag or slow loss: lol |
| LOCKED | loss of lock on lead or lag for 8 cycles or slow for 4 | lol, disarm, restart from WAKE when auto_relock; ph0_alive still for 6 cycles: PAUSE |
| PAUSE | arm, acq, preset and pd low; vctrl, band and trim kept; locked low, paused high | 3 logic cycles after ph0_alive toggles again: TRACK if slow reads 0, else lol and BAND (without auto_relock, disarmed in LOCKED) |
| HOLD | entered from every state from WAKE on; arm, acq and preset off, vctrl held, lol flagged (also by a stopped clock) but no restart | hold cleared: TRACK, or BAND if lol was flagged or the hold began in WAKE, BAND or ACQ; never TRACK while slow reads 1 |
| BYPASS | switch to clk_bypass, then pd with band, trim and preset 0 | bypass cleared: restart from WAKE behind the switch, switch back once locked |

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 hold, 2 bypass, 3 cal_en, 4 auto_relock, 5 trim_override, 6 band_override |
| 1 | STATUS | 0 locked, 1 lol (sticky, write 1 to clear), 2 cal_done, 3 cal_fail, 5:4 band in use, 6 paused |
| 2 | PHASE | 4:0 target, binary (reads back the target written, not the Gray code on the sel pins) |
| 3 | TRIM | 1:0 trim_e, 3:2 trim_l: the codes driven (result or override); a write sets the override |
| 4 | BAND | 1:0 band override |
| 5 | STATE (read only) | 3:0: 0 RESET, 1 WAKE, 2 BAND, 3 ACQ, 4 TRACK, 5 CAL, 6 LOCKED, 7 HOLD, 8 BYPASS, 9 PAUSE |

The trim search runs on the spacing comparator, which weighs the interval from the early end to the midpoint against the one from the midpoint to the late end. Each decision takes two comparator cycles (reset, 12 logic cycles of integration, strobe), the first with spc_swap 0 and the second with spc_swap 1, which exchanges the two intervals at the comparator's inputs. spc_out 1 then 0 means the midpoint is late and the setting moves earlier, 0 then 1 means it is early, and two equal readings mean the difference lies inside the comparator's own offset, which we count as balanced. The swap therefore turns that offset into a dead zone instead of a bias. spc_swap is a pin of dll_core, driven straight from the calibration's flip-flop, and changes only while spc_rst is high. The 12 logic cycles of integration are 36 reference cycles at 300 MHz, the slowest reference, and the comparator needs at most 11 of them from the release to the close of its window (its own release retiming included), so the wait was left as it is.

The search decides at 0 and moves 2 towards the decision, decides again and moves 1, then decides once more. A balanced decision ends the search where it is taken, so it can end on each of the seven settings. After a third one-sided decision the best place lies between the last setting and the neighbour it points to, which has already pointed back. The comparator gives no size, so the two are equally good on this evidence, and we keep the one nearer 0. For example, a midpoint 2.7 ps early with a 6 ps step reads early at 0, late at +2 and late at +1, and the search keeps 0. The search therefore ends within one step of the best setting. A third decision that points past -3 or +3 ends there with cal_fail. `whitap/trim_search.py` holds the same search in Python for the model and the benches, and `tests/test_trim_search.py` runs the RTL module in Icarus on every sequence of decisions the search can meet (22 ways of reading 15 sequences) and compares setting, done and fail.

ph0_alive toggles every 8 reference edges, and the loop pauses once its synchronised toggles come 7 logic cycles apart, so whether a stop pauses the loop depends on whether ph0_alive stands still for less than 60 ns or more than 70 ns (8 periods plus the stop). At 400 MHz a stop of 40 ns or less leaves the loop LOCKED and one of 50 ns or more always pauses it. In between it depends on where the edges fall against clk_cfg (4 of 8 tries paused at 45 ns). At 300 MHz the two figures are 32 and 44 ns, and at 500 MHz 44.5 and 53.5 ns. PAUSE, with locked falling, comes 65 to 97 ns after the first missing edge. The loop then resumes in TRACK and is locked again 0.24 us after the clock returns (logic bench around the model, `signoff sim signoff/whitap.toml logic` on commit 6843987). A stop shorter than that leaves the loop LOCKED, so the line must not move while the clock is away. The PFD keeps the last phase 32 edge of a stop off the pump (see the loop section), and vctrl moves by the filter's droop alone.

TRACK gives up after 128 logic cycles (1.28 us), about five times the 0.21 to 0.24 us that TRACK takes in the lock from reset cases of the logic bench. A line that clears slow but cannot reach one period therefore raises lol and searches the bands again, or waits disarmed without auto_relock. The registers are 8 bits wide with no wait states, and addresses 6 and 7 answer with PSLVERR. The logic bench drives the bus with cocotbext-apb 1.1.0 (`ApbMaster`), which runs with cocotb 2.1.0.

## Detailed results

### Closed loop on transistors (loop bench)

`python3 -m whitap.bench loop`, run by `signoff` as bench `loop`, first makes the model's block runs at its corner (tuning curves of every band, pump currents, filter, bias pole, both-on time), keeps its band by the sequencer's rule and picks its start from the model. It then runs the whole of dll_core, every block in transistors and the interpolator from its extracted layout, with trap integration, a 12.5 ps step and `option klu`, until the settle test passes or the cap comes. The phase error is phase 32 of each cycle against phase 0 of the next, on the line's own nodes. A power-down deck (pd and preset high, clk_ref held low, every other code 0) runs beside it. Figures are from `signoff sim signoff/whitap.toml loop --corner tt` (and ss, ff, and ff with `--at temp=105` and `--at vdd=1.14` or `--at vdd=1.26`, the two columns on the right) on commit 6e01fde, single-threaded, five at once beside the model benches, so the machine was fully loaded.

| Figure | tt | ss | ff | ff, 105 C, 1.14 V | ff, 105 C, 1.26 V |
|---|---|---|---|---|---|
| band kept, start control (V) | 2, 0.466 | 0, 0.409 | 3, 0.431 | 3, 0.405 | 3, 0.380 |
| start error, first compared edge (ps) | 302.7 | 276.1 | 314.0 | 300.3 | 292.7 |
| model's lock and settle test after the release, cap of the run (ns) | 72.5, 152.5, 192.5 | 95.0, 182.5, 222.5 | 67.5, 145.0, 185 | 115, 210, 235 | 90.0, 177.5, 217.5 |
| run length, settle test passed (ns) | 150.0 | 177.5 | 130.0 | 222.5 | 167.5 |
| lock, held in the 10 ps band (ns) | 67.3, 72.7 | 87.5, 80.0 | 57.2, 62.8 | 117.2, 95.4 | 82.1, 75.4 |
| settled time (ns) | 52.7 | 55.0 | 52.8 | 50.4 | 52.9 |
| last 20 cycles: peak-to-peak (ps), slope (ps/ns), largest two-cycle bow (ps) | 1.82, -0.035, 0.42 | 1.76, -0.034, 0.32 | 0.86, 0.019, 0.29 | 2.16, -0.045, 0.17 | 1.83, -0.035, 0.35 |
| beta at lock (model) | 0.094 | 0.071 | 0.103 | 0.062 | 0.077 |
| final error, phase 32 against phase 0 (ps) | -4.4 | -2.8 | -4.2 | -17.4 | -16.7 |
| of it tap skew, PFD, pump, filter (ps) | -1.54, 0.22, -3.56, 0.49 | -1.54, 0.05, -1.90, 0.63 | -1.43, 0.29, -2.62, -0.48 | -1.13, 1.78, -19.56, 1.49 | -1.03, 1.57, -17.89, 0.67 |
| model against transistors (% of the step) | 9.9 | 19.5 | 5.4 | 9.9 | 12.8 |
| output steps with the wrap, DNL and INL (LSB of T/32) | 0.055, 0.059 | 0.037, 0.039 | 0.053, 0.061 | 0.218, 0.219 | 0.209, 0.210 |
| duty of phases 0 to 32 (%) | 50.2 to 50.4 | 50.4 to 50.6 | 50.5 to 50.9 | 49.5 to 49.6 | 49.7 to 49.9 |
| supply power in lock, 100 fF output load (mW) | 7.63 | 5.53 | 9.32 | 7.95 | 9.86 |
| supply current in power-down (uA) | 0.14 | 0.50 | 0.39 | 13.9 | 15.2 |
| seconds a simulated ns, core-minutes of the bench | 10.3, 27.8 | 9.9, 31.3 | 10.4, 24.8 | 9.9, 38.6 | 10.3, 30.6 |

The loop has 3992 flattened transistors, and the interpolator's extraction adds its wiring capacitance. At every corner the error falls smoothly from the preset, and the last 20 cycles lie on a slow tail with no cycle-to-cycle pattern. The settle test passes with the slope near its limit (0.019 to 0.045 ps/ns against 0.05), because the test ends the run at the first window that passes. At ff, 105 C and 1.14 V the error was still moving by 0.045 ps/ns, so its settled value lies a few ps past the -17.4 ps read there. At ss the error decays with a time constant of about 25 ns, and the test passes at 177.5 ns. The hot crossing at 1.14 V has the lowest beta (0.062) and needs 222.5 ns, which makes it the longest run of the bench. In power-down the line draws 14 to 15 uA at ff and 105 C, which is leakage, against 0.14 to 0.50 uA at the corners. The same bench on the plain pump (commit 9017050, a lighter machine) settled ss at 195 ns in 25.6 core-minutes and tt and ff at 145 and 130 ns in 20.2 and 18.7, so the cost of a run moves by 10 to 15% with the machine's load.

The static error stays within the 10 ps that the select's wrap step allows at tt, ss and ff, and within 30 ps at the hot fast crossings, where the pump's part is -17.9 to -19.6 ps. That matches the balance of the PFD and pump alone at those lock points (-13.6 and -14.8 ps) to within 5 ps. At the hot crossings the wrap step therefore carries 0.21 to 0.22 LSB.

`doc/lock_transient.png` is from the tt loop of the clean-clone CI run of commit dd0b244 (`scripts/plot_lock.py` on its `lock.csv`), with the long band caps and arm released at 20 ns. Before the release the error moves from 296 to 250 ps and back to 315 ps over the first seven edges, with vctrl still, while the line's bias settles from its operating point. The run then passes its final value by 5.0 ps (1.6% of the step), and its last 20 cycles span 1.71 ps with a slope of 0.019 ps/ns.

When clk_ref stops, the last reference edge still comes out of the line as phase 32, and no phase 0 edge follows it. In lock every reference edge passes row 0's first cell (phase -8, the PFD's early tap) a quarter period before its own phase 0 meets phase 32 of the edge before, so the PFD sets a flag on that tap's rising edge and clears it on the rising edge of phase 17. The down output is the down flop gated by the flag, and the up output passes the same gate with its second input tied high, so both see the same delay. A phase 32 edge whose partner never entered the line therefore pumps nothing. The cut timer still reads the flops ahead of the gates, so it ends the lone flop state after 1.0 to 1.8 ns and disarms the detector, and the first phase 0 edge after the stop is not pumped alone either. The flag's two flip-flops are cleared by arm and change only on rising edges, so a clock stopped high or low leaves them in a known state.

The PFD and pump runs of the model bench stop the phase sources, the early tap included, for 5 ns, 30 ns, 100 ns and 1 us in lock, and the model bench turns the change of vctrl into line delay with its corner's own Kdl at the lock point. No pump pulse comes out during a stop, and every stop moves the delay by under 1 ps at tt, ss and ff (table below). Before the flag each stop cost one cut pulse of 27 to 37 mV, about 105 to 150 ps. A stop too short for the logic to pause it (under about 50 ns at 400 MHz) therefore returns to the same phases, and a longer one is paused and resumed in TRACK as before.

The loop bench at tt on commit d86492f, still at the 50 ps step of that time and on the plain pump, with the flag, the flops' outputs, the timer and the early tap added to a save list of its own (a development run, not the committed bench), locked at 64.8 ns, held 100.2 ns and ended with a static error of 3.6 ps (tap skew -1.2, PFD -0.3, pump 6.2, filter -0.9 ps), a wander of 12.2 ps over the last 20 cycles and a model agreement of 18.0%, in 15.3 core-minutes. From the release of arm to the end of the run the flag rose 487 to 946 ps ahead of every rise of the down flop, every flop pulse reached the pump, and the timer never fired. The pump's part of the error is larger than the 2.6 ps of the table above, which comes from an older netlist, and the two were not separated.

### Phase-domain model (model bench)

`whitap/model.py` steps e[n+1] from the measured tuning curves, pump currents, both-on time, bias pole and droop of its corner, and `python3 -m whitap.bench model` prints its figures. The bandwidth is the sampled loop's closed-loop response with the bias pole, evaluated at every band's lock point in the window for references from 300 to 500 MHz. The jitter is an estimate from .noise of each stage at its bias points weighted by an impulse sensitivity function from charge kicks in one transient, integrated from 10 kHz to 200 MHz. lock_us is the RTL of the logic from reset around the model at this corner, band search included, the worst of 300, 400 and 500 MHz. Figures are from `signoff sim signoff/whitap.toml model --corner tt` (and ss, ff) on commit 6e01fde, with the extracted interpolator in the line runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| worst bandwidth (MHz) and where | 11.4, band 0 at 360 MHz | 6.9, band 0 at 300 MHz | 18.3, band 0 at 460 MHz |
| bandwidth at 400 and 500 MHz (MHz) | 11.2, 9.6 | 5.7, 3.8 | 17.9, 18.1 |
| beta at the kept band's lock point | 0.094 | 0.071 | 0.103 |
| random jitter, estimate (ps rms) | 3.41 | 3.96 | 3.53 |
| lock from reset (us) | 0.83 | 0.87 | 0.81 |
| bias pole (MHz) | 37.1 | 27.0 | 41.0 |
| both-on time (ps) | 352.0 | 496.8 | 250.6 |

The jitter row is judged at tt, so the model bench runs its .noise and ISF decks at tt alone. The ss and ff jitter figures above are from a clean-clone CI run of commit e7854e8, which still made them at every corner, on the plain pump. At tt most of the estimate comes from the bias: 3.19 ps of the 3.41.

Beside its block runs the model bench runs `python3 -m whitap.pfdcp`, the PFD and pump alone on phase sources through inverters, with vctrl held at 0.5 V and ibias from a 40 uA source. The balance is the input offset (phase 32 after phase 0) at which the net charge of a cycle is zero, found from seven offsets between -10 and +10 ps. Its parts are the up and down mismatch times the both-on time and each switch's own charge window, whose difference is what counts. The stop runs hold the loop's filter at lock and stop the phase sources, the early tap among them, for 5 ns, 30 ns, 100 ns and 1 us. The flag runs hold a line of 0.84, 0.92, 1.08 and 1.2 T for two reference edges each at 300 and 500 MHz and read the net charge of the second compare, with the early tap, phase 17 and phase 32 placed as such a line places them. Phase 32 comes ahead of the early tap at the short end, so the flag may take a few ps off the down pulse there, but a compare must never pump the wrong way (more than 2 ps of charge, as input offset, on the wrong side). Figures are from `signoff sim signoff/whitap.toml model --corner tt` (and ss, ff) on commit 6e01fde, schematic, and from the same bench at ff with `--at temp=105 --at vdd=1.14` (right-hand column).

| Figure | tt | ss | ff | ff, 105 C, 1.14 V |
|---|---|---|---|---|
| balance, input offset of zero net charge (ps) | +0.72 | +3.33 | -0.53 | -8.16 |
| of it mismatch times both-on time (ps) | -2.3 | -5.0 | -1.5 | -3.0 |
| up and down switch windows (ps) | -19.5, +22.7 | -21.5, +30.3 | -15.6, +16.4 | -23.8, +18.4 |
| both-on time (ps) | 350 | 495 | 249 | 312 |
| departure from a straight line, -10 to +10 ps (%) | 0.13 | 0.24 | 0.33 | 0.15 |
| largest up and down mismatch over the window at 40 uA (%) | 1.16 | 2.72 | 1.05 | 2.11 |
| hold buffer above vctrl (mV) | 3.3 | 3.9 | 3.9 | 3.1 |
| Kdl at the lock point (ps/mV) | -4.07 | -4.31 | -5.76 | -3.00 |
| delay change over a 5 ns, 30 ns, 100 ns and 1 us stop (ps) | +0.03, +0.03, +0.03, -0.02 | +0.12, +0.09, +0.05, -0.67 | -0.01, -0.02, -0.02, -0.09 | -0.09, -0.43, -1.35, -13.2 |
| droop during the stop (ps/us) | -0.02 | -0.73 | -0.08 | -13.2 |
| pump pulse during a stop, lone flop state cut after (ps) | 0, 1297 | 0, 1771 | 0, 1030 | 0, 1128 |
| 300 MHz, D of 0.84, 0.92, 1.08 and 1.2 T (offsets -533, -267, +267, +667 ps): charge as input offset (ps) | -506, -259, +251, +625 | -508, -263, +252, +625 | -501, -254, +249, +622 | -449, -225, +259, +626 |
| 500 MHz, the same (offsets -320, -160, +160, +400 ps) | -303, -159, +151, +367 | -299, -161, +135, +356 | -302, -155, +152, +368 | -265, -138, +159, +373 |
| down pulse taken off by the flag at 0.84 T, 300 and 500 MHz (ps) | -2.4, 0.2 | -1.5, 9.3 | -2.0, -1.5 | -2.1, 0.3 |
| compares of the wrong sign | 0 | 0 | 0 | 0 |
| pump current with pd and preset high (uA) | 0.010 | 0.065 | 0.003 | 0.69 |
| vctrl preset settled after pd falls (ns) | 14.5 | 22.2 | 9.8 | 10.6 |
| vcasp, vcasn, hold settled to 1% after a 5% ibias step (ns) | 19.1, 9.3, 42.2 | 22.2, 11.6, 40.5 | 16.5, 9.3, 33.5 | 21.6, 17.1, 45.0 |

The stop deck runs at a 100 ps largest step, because at 1 ns ngspice lost the timer's edge on some netlists (timestep too small). The hold node moves by only about 0.03 mV after such a step, so its slow settling carries no weight. At ss and 500 MHz the compares from 0.92 T to 1.2 T alternate between a full pulse pair and little or none, with the PFD before the flag as well (scratch run of the flag plan with three edges a line on the PFD of commit f2cd77b), so near the ends of its range the detector there pumps on every second cycle only. The arming at phase 17 was set at 400 MHz, and this was not traced further.

The 2.72% at ss is the low end of the window at 40 uA, where the 1u NMOS switch's drop leaves the down source less headroom. In the chip the bias gives band 0 only about 17 uA there, and the model bench's own window figures (bias currents, every band) reach +1.85% at ss. At ff, 105 C and 1.14 V the balance is -8.16 ps at 40 uA, and no stop pumps and no flag compare has the wrong sign, but the 1 us stop moves the line by -13.2 ps. That is the filter's droop, 13.2 ps/us at 105 C on fast devices against 0.02 to 0.73 ps/us at the corners, so a stop of about 150 ns or more there leaves the line more than 2 ps off. The droop stays open as filter-droop-hot in `signoff/pending`. The same bench at ss and -40 C on commit 83d0253, before the switches were cut, balanced at -0.12 ps.

### Line (line bench)

Each point starts from its own operating point and sends one rising edge through interp and matrix, at the bottom and the top of the window in every band. These are single-edge figures; the model bench measures the tuning curves in 400 MHz steady state. Figures are from `signoff sim signoff/whitap.toml line --corner tt` (and ss, ff, and ff with `--at temp=105 --at vdd=1.14` and `--at vdd=1.26`) on commit 949a3d3, extracted interpolator.

| Corner | f_low_mhz (300 or less) | f_high_mhz (500 or more) | overlap_pct (10 or more) |
|---|---|---|---|
| tt, 1.2 V, 25 C | 186.2 | 731.9 | 74.1 |
| ss, 1.14 V, 105 C | 165.2 | 532.2 | 64.9 |
| ff, 1.26 V, -40 C | 222.7 | 997.9 | 76.0 |
| ff, 1.14 V, 105 C | 274.2 | 783.0 | 43.4 |
| ff, 1.26 V, 105 C | 287.2 | 916.8 | 53.8 |

The slowest band's reach is set at ff and 105 C, not at ff and -40 C. At the bottom of the window the V-to-I converter works close to its NMOS threshold, so its current there rises steeply as the threshold falls with temperature, and band 3 runs about a quarter faster hot than cold. The project row range_low_hot holds the two hot crossings to the same 300 MHz.

The fastest band at the top of the window was also run in 400 MHz steady state at ss cold (1.14 V, -40 C), where it reads 1.86 ns against 1.92 ns at ss hot (development runs, schematic), so ss hot is the slower case. The tuning curves in `doc/tuning_curves.png` are from the first cell and were not redrawn.

### Spacing comparator (spc bench)

spc weighs the interval from sense_a to sense_m against the one from sense_m to sense_b. Each interval becomes a pulse that steers a matched 20 uA source onto its own 80 fF cap for 8 cycles of a, and a latch behind a preamplifier then compares the caps. Four transmission-gate muxes ahead of the slices exchange the two intervals between the legs when cross = swap xor chop is high, where chop is the window counter's first bit and toggles just after every rise of b. A second pair of switches after each leg's steering switch sends the leg's charge to its own cap with chop low and to the other cap with chop high. With swap low, cap_a therefore collects the interval from a to m in every cycle, through leg A in one cycle and leg B in the next, and with swap high it collects the other interval. The slices, pulse gates, break-before-make gates, steering switches and sources are thus exchanged within one decision, and their mismatch cancels between the cycles. What the chop does not cancel, the caps, the preamplifier and the latch, changes sign with swap. Two more muxes give a and b the same four gate inputs and the same two slices that m carries, and the one on b clocks the window counter through one more inverter.

The chop toggles about half a period after the pulses and before the next ones. cross and cross_n each come from a mux of their own through a strong inverter, because through a chain of small inverters they settled at ss only 160 ps before the next pulses and shortened the pulse of the leg whose gates had just turned on. On nominal devices at ss and 400 MHz the selects now settle 0.42 ns and the chop pair 0.31 ns before the next rise of a. At 500 MHz the half period is 0.25 ns shorter, and that case has not been run. The chop's cap switches are driven break-before-make, because with both pairs on at once the caps were tied together and lost a third of their spread at every other toggle. The counter's first bit holds once the window has seen its eighth cycle, so the chop stays still from the last pulse pair to the strobe, which in the logic comes about 40 cycles later. The sources have PMOS cascodes with their gates on ground, so the steering node that the dump empties after every pulse carries small junctions only. The preamplifier is a PMOS pair of 20u/0.5u on 10 uA with 60 kohm rppd loads, ahead of the StrongARM latch, whose own offset of 4 to 7 mV rms it divides.

The logic takes each decision in both orders. Both orders agree when the interval difference D = (m - a) - (b - m) lies outside the band between the two orders' own offsets, and a disagreement counts as balanced.

`python3 -m whitap.spc`, run by `signoff` as bench `spc` with the row spc_resolution (2 samples at each corner), drives two comparator copies from 2u/1u inverters with 10 fF of wire and 70 ps input edges. The drivers carry no mismatch, so what is measured is the comparator's own. D is +10 ps for the first 4 cycles and -10 ps for the last 4. The bench reads the caps' spread at the window's start and after every pair of cycles, and fits a leaky integrator that runs pair by pair, S(k + 1) = kept S(k) + gain (D - offset), to the four steps. The fit takes the leak from the spread itself, because the steering node between a leg's steering switch and its chop pair moves from one cap to the other at every toggle and takes a share of the spread with it, so the spread leaks faster than the caps' mean. Against two full runs at D = +10 and -10 ps on the same draws this reading was within 0.2 ps on both copies of tt sample 1, on the chopped block before the cascodes and the preamplifier went in, and within 0.3 to 1.9 ps on ss sample 1 of the block before the select drivers below were strengthened (commit 6a3aaac). The copies of the preamplifier and latch are measured on their own, six a sample with a reference of their own, strobed every 3 ns while one input ramps 24 mV past the other, and their offset is turned into picoseconds with the gain of that sample. The figures below are from `signoff sim signoff/whitap.toml spc --samples 5` at each corner (schematic, commit 0032ea0, 10 comparator copies and 30 preamplifier and latch copies a corner), in picoseconds of D. The row itself takes samples 1 and 2.

| Figure | tt | ss | ff |
|---|---|---|---|
| offset, order 0: mean, rms, range | +0.3, 1.2, -1.4 to +1.9 | +2.2, 2.0, -1.1 to +5.2 | -0.4, 0.6, -1.4 to +0.4 |
| offset, order 1: mean, rms, range | +0.6, 1.1, -1.5 to +1.9 | +2.4, 1.9, -0.8 to +4.6 | -0.1, 0.4, -0.9 to +0.3 |
| offset after the swap (middle of the band): mean, rms, range | +0.5, 0.9, -0.8 to +1.7 | +2.3, 1.8, -0.1 to +4.8 | -0.2, 0.3, -0.8 to +0.3 |
| preamplifier and latch offset: rms in a sample, worst | 1.3 to 2.9, 5.9 | 0.5 to 0.9, 1.7 | 1.2 to 2.1, 4.3 |
| gain (mV/ps of D) | 0.69 to 0.73 | 1.82 to 2.88 | 0.83 to 0.91 |
| dead_zone_ps: worst order offset plus worst latch offset, samples 1 to 5 | 5.4, 5.2, 4.9, 7.3, 5.9 | 6.7, 5.0, 3.2, 6.2, 5.4 | 3.1, 3.4, 3.3, 4.8, 3.7 |

The chop takes each order's offset from up to 14 ps to within 1.9 ps at tt and ff and 5.2 ps at ss, and spc_resolution is met on every sample at every corner. At tt and ff the preamplifier and latch set most of the band. Their offset is 1 to 3 mV rms, and the gain at tt is 0.69 to 0.73 mV/ps, against 1.2 mV/ps before the preamplifier, which we put down to its input pair's load on the caps. At ss the latch term is small, because the gain is 1.82 to 2.88 mV/ps, and both orders share a systematic offset of about +2.3 ps. That offset follows the interval, so neither the chop nor the swap cancels it. Its cause is not traced. At ss the steering drive rises late and peaks as a triangle, and the spread grows less in each pair of cycles as the caps charge.

The window and the chop move just after each rise of b, when both pulses of the cycle have ended and a, m and b are all still high, so a mux that switches passes no edge. They first moved on the fall of a, which the bench above did not fault, because its inputs run at 50% duty. On the line the sense outputs stay high for about 64% of the period and fall slowly, and at ss sample 2 of the mismatch bench the chop then switched while they were still falling and every decision read the wrong way (cal_error_steps 5). After that change `signoff sim signoff/whitap.toml spc --samples 2` gave dead_zone_ps of 6.3 and 6.8 at tt, 5.7 and 4.1 at ss and 3.6 and 4.4 at ff (schematic), so the table above is from the block before it and before the release retiming below.

#### Release retiming

spc_rst comes from the logic's 100 MHz clock and has no fixed phase to b. The Design review of the Whitap plan (fifth table) estimated on paper that, taken straight into the window flops, a release within about 0.4 ns of a rise of b gives clk_count a short pulse that some flops take and others miss, so a window holds 7 or 9 pairs with the chop split unevenly and about 2 ps of leg offset that differs between the orders. The benches released at a safe point, and that case was not simulated on the old block. The comparator now retimes the release on b. spc_rst clears two flops at once. The first (sync_rise, output armed) sets on the next rise of b, and the second (sync_fall) takes armed over on the following fall of b. Its inverted output clears the caps, and through a strong inverter it becomes rst_n, the reset of the slices and of the run, counter, seen and stop flops. The first flop has the whole high time of b to settle before the second samples it. rst_n rises 0.29, 0.40 and 0.56 ns after the fall of b at ff, tt and ss, while a, m and b are all low, so the slices pass no edge and the next rise of b is the counter's first clock. clk_count now follows b in reset too, because the gate that held it high there could itself cut a runt once rst_n came late in the low time of b. The window opens at the second or third rise of b after the release, one period later than before, which the logic's wait covers.

In a development run on ss sample 1 a release was bisected to 0.5 ps around the point where the first flop's recovery is violated. armed then rose up to 0.61 ns late, against the 1.19 ns until the fall of b samples it, and rst_n rose at the same instant as for every other release. The latest release of the sweep below was run at ss through its whole window (same sample): the window opens 2.30 periods after the release and lasts 7.99 periods, holds 8 whole pairs with the chop high on 4 of them, count0 toggles 8 times and then holds, and clk_count has no pulse under 1.24 ns. rst_n and clk_count have 10 to 90% edges of 132 and 150 ps and overshoot by at most 39 mV. On the line at 500 MHz, where b is low for about 0.72 ns, rst_n at ss comes about 0.16 ns before the next rise of b and about 0.55 ns before that rise reaches clk_count, against a recovery time of about 0.25 ns in the kit's slow library at these edges. The bench runs at 400 MHz only, so that margin is an estimate.

The bench's offset runs release spc_rst at 0.2 ns and take the window from the rise of b that ends pair 1, and they count each window's whole pairs and the pairs with the chop high. The release sweep then runs one more copy, which takes the same mismatch draws as the first (its spread at the opening matched that copy's within 3 uV in both tt samples), on inputs with no interval difference. The release comes at 10 instants about a rise of b, from -2.1 to +0.04 ns with four or five of them within 0.4 ns of the rise, measured from b itself. Each run starts just before its release, because the inputs move instead, and stops 1.3 ns after the latest rise of b at which the window can open. The bench reads the internal release against the last fall of b, the opening against the last rise of b, the narrowest clk_count pulse after the release, and, 0.3 ns after the opening, the caps' spread and the levels of armed, rst_n, run, the counter bits, seen, stop, chop and window_n. A release misses if the window does not open at the first rise of b after rst_n or a flop is not where the first count puts it. A run through the whole window cost 14.5 s a release at tt, so each run stops after the opening. Because the copy's state after the opening is the same for every release and the inputs repeat, the rest of the window is the same too, and the offset runs count the pairs of whole windows. The figures below are from `signoff sim signoff/whitap.toml spc --corner tt --samples 2` (and ss, ff) on commit bc3cfef (schematic), samples 1 and 2.

| Figure | tt | ss | ff |
|---|---|---|---|
| release instants, misses | 10, 0 | 10, 0 | 10, 0 |
| rst_n after the fall of b (ps) | 401, 402 | 563, 564 | 289, 290 |
| opening after the rise of b (ps) | 531, 522 | 748, 732 | 382, 377 |
| opening after the release (periods of b) | 1.24 to 2.20 | 1.34 to 2.30 | 1.17 to 2.14 |
| narrowest clk_count pulse after the release (ps) | 1239 | 1229 | 1238 |
| range of the caps' spread at the opening over the sweep (uV) | 0.016, 0.006 | 0.006, 0.014 | 0.012, 0.005 |
| offset runs: whole pairs in a window, pairs with the chop high, cut pairs | 8, 4, 0 | 8, 4, 0 | 8, 4, 0 |
| dead_zone_ps | 6.0, 5.7 | 5.4, 6.0 | 4.6, 4.8 |

The bench prints the range of the caps' spread also in picoseconds of D (release_offset_spread_ps, under 0.0001 ps at every corner), as the most an initial spread can move the decision. The sweep costs 0.50 to 0.75 core-minutes a sample, and the offset runs cost about 0.3 core-minutes more than before, because the window opens a period later and the copies carry two more flops that now clock in reset.

In dll_core the comparator takes isense_a, isense_m and isense_b from the interpolator and spc_swap from the logic. The matrix keeps four buffers on each sense tap, the spare one loaded as an spc input was, so the phase nodes carry the loads they had.

### Interpolator layout (interp configuration)

`scripts/layout_interp.py` draws interp in KLayout from the PDK's PCells, one subcell for each subcircuit of the schematic (dcell, trimbank, interp_unit, interp_out, interp_cellload, interp_rowload, interp_sense) in seven rows: the input buffer with the reference pair, the ramp cells, the trim and dummy banks, the end and midpoint drivers with the ramp and edge caps, the rppd array (string and source resistors between two dummies, in a ring of its own), the row drivers and the sense inverters. Each side of the midpoint mirrors the other, every device group sits in its own tap ring, and iclk0 to iclk3 leave on wires of equal length. Each row driver sits over its sense inverter, so the row clock's wire down to the bottom edge passes the inverter's input. Metal plates over vss-tied Metal2 load na and nb, and the ra bus runs on past its ramp cell to shorten the na to nb span (see `doc/failures.md`). The cell is 180.9 by 142.9 um (25,858 um2 as signoff gives it). The right-hand supply trunks sit past xl1, the reference pair's cell load, which reaches beyond the widest row. `doc/interp_layout.png` shows the current layout, drawn by `make layout-plot` (`scripts/plot_layout.py`).

`signoff/interp.toml` (kind analog) checks DRC with the PDK's KLayout deck, LVS with Magic and netgen, and the one row interp_residual on the extracted netlist. Its bench, `python3 -m whitap.interp`, drives interp from rx, loads each row clock with a dcell, finds the band by the sequencer's rule, holds the reference pair at T/8 by a secant on vctrl through the bias, and then steps the trim through its seven settings. The residual is the largest |step - T/32| of the four steps (iclk0 to iclk1, iclk1 to iclk2, iclk2 to iclk3, and iclk3 to iclk0 one reference cell later) at the best setting. A second deck then runs the whole line (rx, the extracted interp, the schematic matrix and bias, as `lockpoint.line_circuit()` wires them) at its own lock point, for the sense figures below. It finds the band by the sequencer's rule and the vctrl at which phase 32 lands one period after phase 0 (within 3 ps), lets the line settle there, and walks the trim from 0 toward the rows' best setting, reading each setting for one settling and two measured cycles, until the best has both neighbours read.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vctrl with the pair at T/8, extracted (V) | 1, 0.529 | 0, 0.626 | 3, 0.551 |
| residual at trim 0, extracted (ps) | 5.07 | 6.14 | 6.96 |
| residual at the best trim, extracted (ps) | 4.79 (+1) | 1.86 (-2) | 6.96 (0) |
| iclk2 moved over the trim range, -3 to +3, extracted (ps) | 30.7 | 27.8 | 30.9 |
| sense inverters on na, nm and nb: residual at the best trim, extracted (ps) | 2.35 (+1) | 8.72 (0) | 5.32 (+1) |
| before the sense outputs: residual at the best trim, extracted (ps) | 1.51 (+1) | 7.16 (0) | 6.03 (+1) |
| before the sense outputs: residual at the best trim, schematic with estimated wires (ps) | 2.45 | 8.46 | 5.66 |

The extracted figures are from `signoff run signoff/interp.toml` on the layout with the sense inverters on the row clocks, which ended SIGNOFF PASS (DRC clean, LVS match, the trim_contact fault caught). The row with the sense inverters on na, nm and nb is the same configuration on the previous layout, and the rows marked before the sense outputs are its earlier figures (clean-clone CI run of commit 053c168) and development runs with the wire estimates of the schematic before the layout. Lowering the source resistors' width from 1u to 0.9u (5 to 5.6 kohm) removed an alternation of about 7 ps between the string's rows (1 and 3) and the driven rows (0 and 2) at tt, and 0.8u (6.3 kohm) did the same once the row clocks carried the sense inverters. The trim step at iclk2 is 4 to 6 ps, so the trim's reach at the row clock matches the plan; what it does to phase 2, after three cells of averaging, is in the matrix section.

#### Sense outputs

interp gives the spacing comparator three sense outputs that follow the row clocks themselves: sense_a follows iclk0, sense_m follows iclk2, and sense_b follows iclkb, a row clock that exists only for the comparator. iclkb is made from the late end nb exactly as iclk0 is made from na (a 6.3 kohm source resistor and an interp_out driver), and it drives an interp_rowload, the switch pair of a row's first cell, in place of a row. The comparator therefore weighs the edges that the matrix receives, with the row drivers' lag on nm's slower edge included, and nb carries the same resistor load as na and nm. Each output is an interp_sense, two inverters with a non-inverting output, so it rises when its row clock rises. Its first stage (4u/0.3u pull-down, 1u/0.3u pull-up) times the rising edge and sets the mismatch, and its second stage (8u/0.15u pull-up) drives the comparator input. iclk1 and iclk3 carry a dummy interp_sense each, so the four rows see the same load. sense_a and sense_m leave on Metal4 at the left edge and sense_b at the right edge, and the extracted wiring is 19.8, 17.5 and 18.5 fF. Until the comparator is wired, every bench loads each output with the gates of two nand2 inputs (2u PMOS and 2u NMOS at 0.13u) and 3 fF, as `lockpoint.sense_loads()` writes them. In dll_core the outputs drive the nets isense_a, isense_m and isense_b.

| Port | Follows | Rises with |
|---|---|---|
| sense_a | iclk0, the early row | the rise of iclk0 |
| sense_m | iclk2, the row that the trim moves | the rise of iclk2 |
| sense_b | iclkb, the copy of the row chain on nb | the rise of iclkb |

The comparator's input swap cancels its own offset but not that of the paths in front of it. We estimated the sense paths' mismatch with the PDK's mismatch library (mos_tt_mismatch) in a scratch deck: the iclk0 and iclk2 waveforms of an extracted interp run at tt (trim +1), replayed by PWL sources into 40 copies of interp_sense each, every copy with the dummy load and 19 fF of wiring. The spread of the 0.6 V crossings of the rising outputs gives sigma for an end and for the midpoint, and sigma(2 m - a - b) = sqrt(4 sm^2 + 2 sa^2), with iclkb taken like iclk0. Two seeds gave 2.17 and 1.88 ps. The ss model on ss waveforms (trim -2) gave 2.68 ps and the ff model on ff waveforms (trim 0) 1.82 ps, one seed each. On the tt waveforms of an earlier layout, a first stage of 3u/1.5u at 0.15u gave 4.4 ps, because the rising edge is timed by its small pull-down, and a 6u/0.3u pull-down gave 1.56 ps against 1.81 ps for the 4u/0.3u one, at a larger load on each row clock.

With the reference pair held at T/8, the interp bench before commit 570b078 printed 2 m - a - b from the sense outputs at each of the seven settings (sense_m3_ps to sense_p3_ps), its change from one setting to the next (sense_step_m2_ps for -3 to -2, up to sense_step_p3_ps for +2 to +3), and the slope of a straight line through all seven (sense_step_ps) with the smallest and largest change. These are the figures of `signoff run signoff/interp.toml` on that bench (extracted layout). The loop does not run the interpolator there, and the lock-point figures further down replace them.

| Figure | tt | ss | ff |
|---|---|---|---|
| 2 m - a - b at -3, -2, -1 (ps) | -27.3, -19.6, -4.4 | -9.4, -3.8, 2.5 | -37.2, -23.5, -12.3 |
| 2 m - a - b at 0 (ps) | 1.2 | 6.0 | 1.4 |
| 2 m - a - b at +1, +2, +3 (ps) | 12.3, 19.1, 32.2 | 18.9, 23.8, 39.9 | 4.9, 15.3, 30.0 |
| trim step at the sense outputs, fit over seven settings (ps) | 9.73 | 7.84 | 10.58 |
| smallest and largest change between settings (ps) | 5.56, 15.28 | 3.49, 16.13 | 3.51, 14.68 |
| 2 m - a - b at the rows' best setting (ps) | 12.3 (+1) | -3.8 (-2) | 1.4 (0) |
| setting nearest the zero, residual there (ps) | 0, 5.07 | -1, 4.54 | 0, 6.96 |
| before, sense inverters on na, nm and nb: 2 m - a - b at the rows' best setting (ps) | 16.9 (+1) | 26.0 (0) | 15.5 (+1) |

With the pair held at T/8 the comparator settles where 2 m - a - b changes sign. At ss and ff that is the rows' best setting or the one beside it, and at tt the sign changes between 0 and +1, where the rows are within 0.3 ps of each other. The residual at the setting nearest the zero is 5.07, 4.54 and 6.96 ps at tt, ss and ff. With the earlier sense outputs on na, nm and nb, a balanced comparator would have settled at -3 at ss (14.9 ps). What is left has two parts. The rows' best setting moves against the ends from corner to corner, because the string taps lag the driven rows by an amount that depends on the corner: at the best setting iclk2 is 3.2 ps past the middle of the reference span at tt, 0.5 ps short of it at ss and 0.0 ps off at ff. And iclkb is not exactly one reference cell after iclk0. In transients of the extracted netlists of two earlier versions of this layout, with every node saved, the string shortened the na to nb span by about 11 ps at tt (trim 0) and 13 ps at ss (trim -2), because it pulls na late and nb early, and rb came 3 and 8 ps less than one reference cell after ra. The sense outputs read 12.3 ps at the rows' best setting at tt, above a quarter of a trim step.

#### Sense offset at the lock point

The loop runs the interpolator at the line's own band and vctrl, where the reference pair spans 368 to 392 ps rather than T/8, so the row clocks arrive about 92 ps apart and the lead cells of the matrix take them to T/32. The second deck of the interp bench reads the sense outputs there. The rows' best setting is the one with the least worst step error against a quarter of the pair's own span, and the sense offset is 2 m - a - b of the sense outputs at that setting. The trim step is the slope of 2 m - a - b through the best setting and its neighbours in the same run, and the offset is given in those steps. The figures are from `signoff run signoff/interp.toml -j 3` on commit 4a8fce6 (SIGNOFF PASS), with the extracted interpolator in the schematic line.

| Figure | tt | ss | ff |
|---|---|---|---|
| line's own lock: band, vctrl (V), delay error (ps) | 2, 0.5332, +1.9 | 0, 0.4686, -2.2 | 3, 0.4790, +0.2 |
| rows' worst step error at -1, 0, +1 (ps) | 14.5, 10.5, 11.8 | 3.7, 1.2, 4.2 | 19.5, 14.8, 11.4 (+2: 11.6) |
| rows' best setting | 0 | 0 | +1 |
| row clocks, 2 m - a - b at the best setting (ps) | -5.1 | -2.2 | +2.9 |
| sense outputs, 2 m - a - b at -1, 0, +1 (ps) | -14.2, -1.4, 17.8 | 0.4, 5.6, 21.2 | -16.8, -2.1, 14.3 (+2: 20.5) |
| trim step at the sense outputs, and its two changes (ps) | 16.0 (12.8, 19.3) | 10.4 (5.1, 15.6) | 11.3 (6.2, 16.5) |
| sense offset at the best setting (ps, steps) | -1.4, -0.09 | +5.6, 0.54 | +14.3, 1.27 |

The table is from the layout before the band caps became long and narrow. With them, `signoff run signoff/interp.toml` on commit 949a3d3 reads the sense offset at the best setting as +2.3, +6.2 and +20.5 ps (0.22, 0.72 and 1.75 steps) at tt, ss and ff, so ff has moved further from a quarter step, and interp_residual as 4.61, 1.99 and 6.83 ps.

A quarter of a trim step is met at tt and missed at ss and ff (`signoff/pending`, row interp-sense-offset). Two parts make up the offset. Against the row clocks with iclkb as the late end, the sense paths add +1.1, -3.7 and +6.4 ps at tt, ss and ff (mean over the best setting and its neighbours). And iclkb comes 3.1, 12.2 and 4.4 ps earlier than one reference cell after iclk0, which counts once in 2 m - a - b, while the rows themselves sit -5.1, -2.2 and +2.9 ps off the middle of the pair's span. At ff the rows' worst step error at +1 and +2 differs by 0.1 to 0.4 ps between runs, so the best setting there is not firm. Scratch runs of the line part of the bench of commit 2cb4169 (a branch that was not merged) on this layout, with every setting read in order, gave -3.2, +5.5 and +20.7 ps at the rows' best of 0, 0 and +2.

At ss the sense outputs move from one cycle to the next at settings above 0. In a scratch run at ss with each cycle read alone, 2 m - a - b held within 0.4 ps at 0 and -1 but ranged from 17.6 to 28.6 ps at +1 and from 23.4 to 34.9 ps at +2, and the row clocks moved by 1 to 2 ps. The two-cycle mean at +1 read 19.4, 21.2 and 25.8 ps in three runs, so the step at ss is uncertain by a few ps. tt and ff were not read cycle by cycle, and the cause was not traced.

The bench costs 3.0, 3.0 and 3.5 core-minutes at tt, ss and ff, of which 0.8 to 1.0 go to the held pair. The line deck runs 75 to 85 simulated ns at 1.5 to 1.9 s each: 42.5 to 55 ns for the band search and a lock in one probe, 7.5 to 10 ns for the line to settle, and 7.5 ns a setting for three or four settings. The lock probe is seeded from slopes of this deck's own runs, and without them (the mismatch bench's slopes, commit 570b078) the lock took two to four probes and the bench 3.8, 4.1 and 5.5 core-minutes. Reading all seven settings and the unseeded search of the earlier bench cost 6.0, 5.3 and 7.1.

The sense inverters load each row clock with about 1.5 um2 of gate beside the row's first cell, and the rows' 10 to 90% rise is about 150 to 175 ps (tt, trim +1, extracted). sense_a and sense_b rise in about 42 ps and fall in about 200 to 215 ps (10 to 90%, sense_m not read), with a duty of about 64% on all three, because the first stage's pull-up is weak. The comparator decides on the rising edges. sense_a reaches 61 mV above vdd and 67 mV below ground on the same run.

The loop bench was run at tt on the layout with the sense inverters on na, nm and nb (`signoff sim signoff/whitap.toml loop --corner tt`, the spacing comparator still on the matrix taps and the sense outputs unloaded in dll_core), and again with each sense output carrying the dummy load in a scratch copy of dll_core. The same bench on the layout before the sense outputs was rerun beside them and gave the figures of the loop section.

| Figure (tt) | before the sense outputs | sense outputs unloaded | sense outputs with dummy loads |
|---|---|---|---|
| start error (ps) | 317.8 | 310.2 | 308.5 |
| lock, held in the 10 ps band (ns) | 74.7, 85.3 | 97.2, 67.8 | 72.2, 92.8 |
| final error (ps) | 2.9 | -1.3 | 3.8 |
| last 20 cycles: peak-to-peak (ps), slope (ps/ns) | 6.2, 0.016 | 11.2, 0.100 | 13.0, -0.034 |
| settle test passed | yes, 52.8 ns | no, 175 ns cap | no, 175 ns cap |
| model against transistors (%) | 9.0 | 17.2 | 16.7 |
| supply power (mW) | 7.16 | 7.23 | 7.24 |

Every row of the specification that the loop bench prints is met as before, and lock_wander misses its 5 ps stretch target as before. The error follows the earlier run within about 3 ps for the first 75 ns. After 90 ns the change from one cycle to the next has a median of 2.8 ps unloaded and 4.8 ps loaded, and reaches 9.2 and 12.9 ps, where the earlier run had a median of 2.0 ps and at most 6.2 ps. The 10 ps band is therefore entered earlier or later by chance, and the settle test fails. Whether this is the simulator's own cycle-to-cycle error at the bench's 50 ps step (see the loop section), made larger by the sense outputs' sharper edges, or a real disturbance has not been traced.

The drawn reference pair is slower than a matrix cell: c0 and c1 carry 17.4 fF of wiring and each dcell's mid 10 fF, where a phase node of the schematic matrix carries an estimated 4 fF. The bench therefore holds the pair at T/8 one band lighter than the schematic at tt and 0.12 V higher at ss. A drawn matrix would carry the same cell parasitics.

Before the pump's rebalance, the loop and the matrix bench (now the mismatch bench) were run on the extracted block in development runs (final layout unless noted; every other block schematic, the earlier pump and PFD, a fixed-length loop run):

| Figure | tt | ss | ff |
|---|---|---|---|
| loop: lock, held (ns) | 64.7, 75.3 | 105.0, 72.5 | 62.1, 45.4 (misses 50) |
| loop: static phase error (ps) | 0.9 | 1.0 | 25.4 (18.4 on the first layout) |
| loop: model against transistors (%) | 12.9 | 13.8 | 9.9 |
| loop: untrimmed DNL, INL at lock (LSB) | 0.036, 0.052 | | 0.041, 0.046 |
| matrix: DNL after trim, samples 1 and 2 (LSB) | 0.058, 0.077 (first layout) | 0.047 to 0.069 | 0.073 to 0.091 |
| matrix: INL after trim, samples 1 and 2 (LSB) | 0.060 to 0.074 (first layout) | 0.060 to 0.072 | 0.076 to 0.077 |

The averaging takes out most of the row clocks' extra span, and DNL and INL come out lower than with the schematic. At ff, though, the loop's phase error kept climbing after the step had settled, from 11 ps at 55 ns to 32 ps at 105 ns, so lock_held missed its row, and the PFD and pump alone balanced only at +20 ps of input offset at ff. With the rebalanced pump, the PFD's faster reset and equal sense-tap loads, `signoff/whitap.toml` now simulates the extracted interpolator in every bench, and the loop meets its rows at every corner on it (loop section above).

### Mismatch bench

The mismatch bench (`python3 -m whitap.mismatch`, bench `mismatch` of `signoff/long/whitap.toml`, `make mismatch`, outside CI) runs one mismatch sample of the line as dll_core wires it: rx, the extracted interp, the schematic matrix and bias, the spacing comparator on the interpolator's sense outputs, and the gates of mux32's bypass input on rx's output. It searches the band and the lock control, records the line at every trim setting, takes the comparator's decisions in a deck of the comparator alone on the recorded sense outputs, and hands the untrimmed taps to the mux part. The samples come from the rows, 5 at each corner.

The band search runs at a 50 ps step, and each band probe follows edges only until its side of T and 1.3 T is certain. The first lock probe is guessed from the band probe with a slope of ln D for the corner, and each probe ends at the fifth edge after its operating point, with the rest of the settling extrapolated, because the first two edges pass before the delay starts to grow. The lock tolerance is 3 ps, and on tt sample 1 INL moved 0.011 LSB per ps of lock error. From the lock on, the line runs at a 20 ps step.

The line deck then holds setting 0 until no tap moves by more than 1 ps a period (5 or 6 periods on every sample run so far). The seam of the recording is the phase of the period farthest from every crossing of the sense outputs, where all three sit high. Each other setting follows in the order 1, 2, 3, -1, -2, -3. The trim moves just after a seam, settles for a period and is held for two whole periods between seams. The midpoint error at every setting is nm less the mean of na and nb over those two periods, from the falling edges inside interp that make the rising row clocks, so a positive error is a late midpoint. The best setting has the smallest error, and cal_error_steps is its distance from the setting that the search picked. DNL and INL come from the 33 phase nodes at setting 0 and at the picked setting. The midpoint error moves by at most 0.08 ps over the two periods read (trim_settle_ps), and the sense outputs' own midpoint in the mean recorded period lies within 0.05 ps of the two periods' edges (recorded_steady_ps).

spc stays in the line deck, held in reset, as the real load of the sense outputs. It also keeps the line deck's netlist, and so its mismatch draws, exactly those of the bench before the replay. The decisions are taken in `spc_replay`, a deck of spc alone with its 5 fF output wire. Each input is the mean recorded period of its sense output at each of the seven settings, repeated by a behavioural PWL source, and a 0 or 1 gate picks the setting. The gates switch at a seam while spc is in reset. This deck is another netlist, so its comparator draws mismatch of its own, and the input swap cancels that offset as it does on the chip. `whitap.trim_search.search`, the Python copy of the calibration logic, picks each setting, and a decision is two comparator cycles (spc_swap 0, then 1). A cycle releases spc_rst 0.9 ns ahead of a rise of sense_b once the reset has lasted 1 ns, integrates for one window, strobes for 1.5 ns and reads spc_out, which must lie within 10% of a rail. The window's length is checked as 8 periods from window_n, because it may open a period after that rise. The deck runs at a 10 ps step with the Sparse solver, because KLU found no operating point for spc alone. The sense outputs read back from the replay deck have the recorded midpoint within 0.004 to 0.26 ps (replay_fidelity_ps, and the bench fails above 0.5 ps). The replay leaves out what the comparator's own switching does to the sense outputs. On tt sample 2 of the earlier bench the sense outputs' midpoint inside the windows was -2.70 ps at setting -1 (alternating by 0.1 ps with the chop), and the recording in reset at the same setting reads -2.59 ps.

The taps of phases 0 to 31 are recorded over two steady periods at setting 0 and replayed by `mux.replay` through copies of the matrix's tap inverter into mux32 and obuf with 100 fF, with clk_ref through rx as the bypass clock. The replay deck checks that rx draws the same mismatch as in the line deck. Its 129 output cycles hold 4 settle cycles, a walk up through every code at one cycle a step and down at two cycles a step (31 to 0 and back included), and three bypass round trips. The first trip sits half a period from the bypass clock and times the clock switch, and the other two are placed at the switch's two closest races. Twelve steps (0 to 1, 1 to 2, 3 to 4, 7 to 8, 15 to 16 and 31 to 0, each both ways) change their sel bit near the sampling edge, with the bits delayed by 0 to 100 ps, bit 0 first on the way up and bit 4 first on the way down. The duty of each code is read a period after its step, and the narrowest pulse and partial runts over the whole walk. The same walk gives the 32 steps at clk_out (below). The replay leaves out jitter, the supply, the tree's kickback onto the line and the logic's own flip-flops on sel.

The select check (phase 5 between sel 5 and sel 21) is no row's figure and is now bench `select` of `signoff/long/whitap.toml` (`make select`, `python3 -m whitap.mismatch --select`). Its deck has mux32 on the taps, searches its own band and lock control at a 50 ps step, holds the trim at 0, and goes 5, 21 and back to 5, reading the middle span against the outer ones, because phase 5 still moves by 1.6 to 5.7 ps against its neighbours between three and five periods after the operating point. `signoff sim signoff/long/whitap.toml select --corner tt` on commit 319ecef (nominal devices, 4.7 core-minutes, 98.8 ns of line) read a move of 1.30 ps, and `make select` runs five samples at each corner. No sample has been run since it moved.

#### Replayed decisions against the comparator on the line

Both benches ran on the same line deck and the same samples: `signoff sim signoff/long/whitap.toml mismatch --corner tt --samples 2` on commit 9b6d57a (comparator on the line) and `signoff sim signoff/whitap.toml mismatch --corner tt --samples 2` on commit 54f4817 (replay), and the same pair with `--samples 0` on commits 9b6d57a and 76c9030. Readings are spc_out with spc_swap 0 and 1.

| Case | Comparator on the line: setting (readings) | Replay: setting (readings) | Picked, line / replay | Best |
|---|---|---|---|---|
| tt sample 1 | 0 (0, 0) | 0 (0, 0) | 0 / 0 | 1 |
| tt sample 2 | 0 (1, 0), -2 (0, 1), -1 (0, 1) | 0 (1, 0), -2 (0, 1), -1 (1, 1) | 0 / -1 | 1 |
| tt, nominal devices | 0 (0, 1), 2 (1, 0), 1 (1, 0) | 0 (0, 1), 2 (1, 0), 1 (1, 0) | 0 / 0 | 2 |

On nominal devices both comparators are the same circuit, and all six readings agree. On tt sample 2 the last decision differs, and the replayed comparator's own draws account for it. At setting -1 the sense outputs put the midpoint 2.6 to 2.7 ps early (an interval difference of about -5.3 ps), at the edge of the band that the replay comparator calls balanced. We moved sense_m of the recording at setting -1 in steps and took the decision again in one replay deck. Order 0 turns from 0 to 1 between midpoint errors of -2.88 and -2.69 ps, and order 1 from 1 to 0 between -1.01 and -0.56 ps, so with the midpoint that the comparator on the line saw (-2.70 ps) the replay still reads balanced. The replay at 5, 10 and 20 ps steps gave the same six readings on this sample (fidelity 0.03, 0.17 and 0.32 ps, 163, 92 and 60 s). The line deck's own midpoint errors moved by at most 0.06 ps from those of the earlier bench on both samples, so both benches measured the same line. Every setting's midpoint error is now the mean of two cycles, where a setting that the search tried was read over three before. DNL and INL at setting 0 are read at the end of its 6-period hold rather than after about 20 periods of comparator windows, and on tt sample 1 they moved from 0.058 to 0.060 LSB and from 0.087 to 0.089 LSB, with the lock error from 0.39 to 0.10 ps. The duty of the phase nodes, a printed figure, is read over the whole periods of the picked setting's span, two or three instead of four.

#### Samples

`signoff sim signoff/long/whitap.toml mismatch -j 5` on commit 9181328 gave the table below (samples 1 to 5 at each corner, schematic line with the extracted interpolator, the comparator's decisions replayed and taken by the comparator that retimes its own release, its taps replayed into the schematic mux32 and obuf). Output duty is the lowest and highest code, the narrowest pulse is given for the whole walk and for the skewed steps, and the clk_out steps are those of the untrimmed taps (below). Costs are each sample's own CPU time, with five samples sharing the machine.

| Corner, sample | Best, picked, steps | Sense path at the pick (ps) | DNL before / after (LSB) | INL before / after (LSB) | Lock error (ps) | Output duty (%) | Narrowest pulse, skewed (ps) | clk_out DNL / INL (LSB) | Line, replay, mux (core-minutes) |
|---|---|---|---|---|---|---|---|---|---|
| tt 1 | 1, 0, 1 | 5.3 | 0.082 / 0.082 | 0.085 / 0.085 | 0.99 | 49.69 to 51.65 | 1131, 1135 | 0.438 / 0.253 | 6.0, 0.7, 4.5 |
| tt 2 | 1, -1, 2 | 6.3 | 0.055 / 0.056 | 0.063 / 0.067 | -1.03 | 49.28 to 50.79 | 1157, 1163 | 0.231 / 0.205 | 5.8, 1.9, 4.6 |
| tt 3 | 3, 0, 3 | 8.8 | 0.072 / 0.072 | 0.072 / 0.072 | -1.08 | 48.71 to 50.58 | 1156, 1165 | 0.376 / 0.296 | 8.1, 2.3, 4.5 |
| tt 4 | 3, 1, 2 | 6.5 | 0.068 / 0.067 | 0.082 / 0.078 | -1.04 | 50.10 to 51.65 | 1127, 1127 | 0.274 / 0.343 | 5.9, 1.9, 4.7 |
| tt 5 | 1, -1, 2 | 11.1 | 0.075 / 0.078 | 0.077 / 0.078 | -0.18 | 49.87 to 51.40 | 1127, 1127 | 0.341 / 0.430 | 6.0, 2.0, 4.7 |
| ss 1 | 0, -1, 1 | 3.7 | 0.077 / 0.076 | 0.074 / 0.075 | 0.33 | 50.03 to 52.44 | 1112, 1115 | 0.630 / 0.373 | 6.1, 2.3, 4.6 |
| ss 2 | -1, -2, 1 | 4.6 | 0.047 / 0.047 | 0.057 / 0.059 | -2.74 | 49.32 to 51.49 | 1143, 1150 | 0.343 / 0.318 | 6.2, 1.5, 4.4 |
| ss 3 | 2, 0, 2 | 6.4 | 0.055 / 0.055 | 0.057 / 0.057 | -2.04 | 48.06 to 50.50 | 1167, 1168 | 0.535 / 0.387 | 6.8, 2.1, 4.6 |
| ss 4 | 2, 1, 1 | 4.6 | 0.059 / 0.059 | 0.080 / 0.076 | -3.18 | 49.98 to 52.03 | 1112, 1112 | 0.408 / 0.459 | 6.1, 2.2, 4.6 |
| ss 5 | 0, -2, 2 | 9.6 | 0.060 / 0.061 | 0.070 / 0.069 | -0.13 | 49.65 to 52.06 | 1114, 1114 | 0.505 / 0.561 | 7.7, 2.1, 4.3 |
| ff 1 | 1, 0, 1 | 7.7 | 0.085 / 0.085 | 0.092 / 0.092 | -2.72 | 50.01 to 51.74 | 1131, 1133 | 0.318 / 0.182 | 6.2, 1.8, 4.5 |
| ff 2 | 1, 0, 1 | 7.6 | 0.053 / 0.053 | 0.058 / 0.058 | -0.04 | 49.37 to 50.60 | 1160, 1164 | 0.172 / 0.162 | 7.1, 1.8, 4.4 |
| ff 3 | 3, 0, 3 | 8.3 | 0.063 / 0.063 | 0.093 / 0.093 | 1.67 | 49.50 to 51.00 | 1146, 1151 | 0.268 / 0.218 | 7.0, 2.0, 4.3 |
| ff 4 | 2, 0, 2 | 7.6 | 0.067 / 0.067 | 0.101 / 0.101 | -2.76 | 50.36 to 51.72 | 1123, 1123 | 0.202 / 0.269 | 6.0, 1.9, 4.3 |
| ff 5 | 1, -1, 2 | 11.0 | 0.084 / 0.090 | 0.084 / 0.090 | 0.02 | 50.44 to 51.58 | 1120, 1120 | 0.264 / 0.306 | 6.9, 1.9, 4.5 |

Every sample had no partial runt and no enable overlap. dnl, inl, inl_stretch, duty_cycle and glitch_free are met on all 15 samples. The calibration row is missed on 9 of them, by up to 3 steps, and every search that missed ended early, because the sense paths read the midpoint 3.7 to 11.1 ps later than the interpolator's own nodes (interp-sense-offset). Against the comparator on the line (commit 79a182b, table below, the same best setting on every sample) the picks agree on 10 samples. They are one setting lower on tt samples 2 and 3 and ss sample 3 and one higher on ss samples 4 and 5, so cal_error_steps rose by one on three samples and fell by one on two. The replay deck's comparator carries draws of its own, and its release is now retimed, so the two runs differ in the comparator as well as in how its inputs reach it. The 15 samples took 194 core-minutes.

#### Cost

Where a tt sample's time goes on commit 54f4817:

| Part | Simulated | Core-minutes |
|---|---|---|
| band search (line deck, 4 probes) | 27.5 ns | 1.2 |
| lock (one probe) | 15.0 ns | 0.8 to 0.9 |
| setting 0 held until the taps are steady (6 periods), then 6 settings of about 4 periods | 75.0 ns | 4.1 |
| comparator replay, one or three decisions | 54 or 154 ns | 0.5 or 1.5 |
| mux replay | 329 ns | 4.4 to 4.5 |

The comparator's windows no longer run on the line, and the select check has left the sample, but a sample still costs 11.2 to 15.0 core-minutes against the 6 planned, and the 15 samples of commit 9181328 took 194 core-minutes. With the 150 or so of CI's other benches and faults, CI would need about 345 of its 200 and well over its 30 minutes, so the bench stays in `signoff/long/whitap.toml` and its rows in `signoff/pending`. The recording itself costs more line than the probes it replaced: setting 0 must be held 6 periods before the taps are steady for the mux part, which the comparator's windows used to cover, and every setting is now held two whole periods on the seam grid. The mux replay (4.3 to 4.7 core-minutes) is now the largest part, against 3.1 to 3.9 in earlier runs on a quieter machine. The bench's cap is 20 minutes a run. Attempts at a cheaper sample:

| Attempt | Commit | Cost a sample (core-minutes) | What it gave |
|---|---|---|---|
| Save list kept in the line sessions, bench unchanged | faab66b | 11.1 and 16.2 (tt samples 1 and 2) | same figures as commit b79a1ad, 230 MB instead of 5 to 6 GB |
| Band probes only as long as their verdict, lock guessed from the band probe, probes ending at the fifth edge, comparator cycles timed on the rise of b, untried settings read over two cycles, a short stand-in for the mux part | a2a5a6e | 8.8 to 15.5 (line deck 6.7 to 13.2) | midpoint errors within 0.11 ps of the old bench on tt samples 1 and 2, same decisions |
| The same at a 30 ps step | 8dc5839 | the line deck 1.38 times faster | midpoint errors moved by 0.15 to 0.26 ps and the sense outputs' by up to 4 ps, rejected |
| Mux replay: one run, every code both ways, bypass trips at the races, saved vectors only | 5a5954c | 3.1 to 3.4 (the plan was 1.5) | within 0.023 points of duty and 0.8 ps of narrowest pulse of the full 756 ns plan on the same taps |
| Mux replay at 35, 50 and 100 ps steps | 48b814b | 2.3 to 2.0 | narrowest pulse moved 1.6 ps, duty 0.2 points, output rise 66 to 113 ps, rejected |
| Comparator decisions on the recorded sense outputs, every setting recorded, the select check a bench of its own | 54f4817 | 11.2 and 12.1 (tt samples 1 and 2) | same line figures, the same picks but on tt sample 2 (see above) |

#### Samples of the comparator on the line (commit 79a182b)


Before the replay, `signoff sim signoff/long/whitap.toml mismatch -j 7` on commit 79a182b gave the table below (schematic line with the extracted interpolator, samples 1 to 5 at each corner). Output duty is the lowest and highest code, and the narrowest pulse is given for the whole walk and for the skewed steps. Every sample had no partial runt and no enable overlap.

| Corner, sample | Best, picked, steps | Sense path at the pick (ps) | DNL before / after (LSB) | INL before / after (LSB) | Lock error (ps) | Phase duty (%) | Output duty (%) | Narrowest pulse, skewed (ps) | Phase 5 move (ps) | Line, select, mux (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1 | 1, 0, 1 | 4.7 | 0.058 / 0.058 | 0.087 / 0.087 | 0.39 | 49.6 to 50.4 | 49.19 to 51.15 | 1152, 1152 | 0.38 | 6.6, 1.6, 3.3 |
| tt 2 | 1, 0, 1 | 6.7 | 0.065 / 0.065 | 0.110 / 0.110 | 0.79 | 50.2 to 50.9 | 49.82 to 51.63 | 1133, 1143 | 1.68 | 10.7, 1.5, 3.3 |
| tt 3 | 3, 1, 2 | 9.9 | 0.075 / 0.070 | 0.101 / 0.106 | 2.92 | 50.0 to 51.0 | 49.96 to 52.00 | 1122, 1126 | 1.07 | 10.5, 1.5, 3.3 |
| tt 4 | 3, 1, 2 | 6.8 | 0.058 / 0.052 | 0.065 / 0.059 | 1.03 | 50.4 to 50.9 | 50.04 to 51.42 | 1134, 1134 | 0.95 | 11.1, 1.5, 3.3 |
| tt 5 | 1, -1, 2 | 11.1 | 0.054 / 0.054 | 0.068 / 0.071 | 2.09 | 50.2 to 50.8 | 49.74 to 51.52 | 1131, 1131 | 0.69 | 10.6, 1.5, 3.2 |
| ss 1 | 0, -1, 1 | 3.0 | 0.062 / 0.063 | 0.084 / 0.085 | -0.10 | 49.8 to 50.5 | 49.18 to 51.62 | 1140, 1142 | 1.20 | 10.6, 1.3, 3.1 |
| ss 2 | -1, -2, 1 | 4.5 | 0.058 / 0.060 | 0.087 / 0.085 | -1.09 | 50.7 to 51.3 | 49.83 to 52.32 | 1118, 1129 | 0.06 | 10.6, 1.4, 3.1 |
| ss 3 | 2, 1, 1 | 8.5 | 0.058 / 0.055 | 0.077 / 0.071 | -1.87 | 50.4 to 51.3 | 50.33 to 52.94 | 1105, 1106 | 1.90 | 10.1, 1.4, 3.1 |
| ss 4 | 2, 0, 2 | 3.6 | 0.040 / 0.040 | 0.066 / 0.066 | -1.15 | 50.5 to 50.9 | 50.01 to 51.91 | 1117, 1117 | 0.69 | 14.1, 1.4, 3.6 |
| ss 5 | 0, -3, 3 | 9.0 | 0.050 / 0.047 | 0.074 / 0.077 | -1.32 | 50.4 to 51.0 | 49.74 to 52.40 | 1111, 1111 | 0.98 | 11.4, 1.6, 3.1 |
| ff 1 | 1, 0, 1 | 6.0 | 0.059 / 0.059 | 0.080 / 0.080 | 2.83 | 50.0 to 50.8 | 49.50 to 51.21 | 1150, 1150 | 1.25 | 10.6, 1.9, 3.5 |
| ff 2 | 1, 0, 1 | 7.1 | 0.077 / 0.077 | 0.119 / 0.119 | -0.13 | 50.4 to 51.2 | 49.93 to 51.38 | 1141, 1143 | 1.07 | 11.8, 1.8, 3.8 |
| ff 3 | 3, 0, 3 | 8.8 | 0.073 / 0.073 | 0.083 / 0.083 | -1.81 | 50.3 to 51.3 | 50.06 to 51.81 | 1126, 1129 | 1.26 | 11.7, 1.9, 3.8 |
| ff 4 | 2, 0, 2 | 7.9 | 0.087 / 0.087 | 0.087 / 0.087 | 0.64 | 50.7 to 51.3 | 50.40 to 51.55 | 1132, 1132 | 0.96 | 11.7, 1.9, 3.9 |
| ff 5 | 1, -1, 2 | 11.2 | 0.055 / 0.060 | 0.074 / 0.079 | -0.88 | 50.6 to 51.4 | 49.96 to 51.50 | 1127, 1127 | 1.34 | 12.2, 1.7, 3.3 |

dnl, inl, inl_stretch, duty_cycle and glitch_free are met on all 15 samples. The calibration row is missed on 8 of them, by up to 3 steps, and every search ended early. At the picked setting the sense outputs read the midpoint 3.0 to 11.2 ps later than the interpolator's own nodes, against trim steps of about 5.5 ps, and the comparator balances the sense outputs. This is the systematic offset of the sense paths that the interp bench measures on nominal devices (2 m - a - b of 12.3 ps at tt), with a few ps of mismatch on top, and it is the row interp-sense-offset of `signoff/pending`. The nominal runs at 47% and 53% below ended 2 steps early at tt.

#### Steps at clk_out

The product's steps are at clk_out, where each phase arrives through its own tap inverter, its own path through the tree and obuf, so the replay reads them there as well. A code's edge is the clk_out rise at vdd/2 in a cycle where the code and the enables have held for a whole period. That is the second cycle of the down walk, and for a few codes also a settle cycle or the second cycle of a skewed step. The replayed phases repeat every period from time 0, so each rise gives the code's delay from its own phase node, and edge k is phase node k's rise plus that delay. Edge 32 is code 0 a period later, so the wrap step from code 31 to code 0 carries the line's static error. The LSB is T/32 of clk_ref and DNL and INL are taken as for the phase nodes (`whitap.spacing`), and out_dnl_lsb and out_inl_lsb are the largest magnitudes. The first rise after each step, on the up walk (one cycle a step) and on the down walk, is only compared with the settled one, and the largest difference is printed as out_first_shift_ps. No simulated time was added for this. The run folder gets each code's delay, step, DNL and INL in `mux_replay_steps.csv`, and the bench's log lists the delays. The mux bench also prints phase_dnl_lsb and phase_inl_lsb, the same reading on the replayed phase nodes themselves. Both benches replay the taps at trim setting 0, so out_dnl_lsb compares with the DNL before trim.

`signoff sim signoff/long/whitap.toml mux --corner tt --samples 2 -j 1` (and ss, ff) on commit 4db8ca6 gave the table below (schematic line with the extracted interpolator, its taps at setting 0 replayed into the schematic mux32 and obuf). The times are wall minutes of one core each, with other runs sharing the machine. The readings of each rise that the text below gives were taken afterwards from the same runs' saved vectors, with the bench's own functions. The settled readings of one code agree within 1.5 ps.

| Corner, sample | Phase nodes DNL / INL (LSB) | clk_out DNL / INL (LSB) | Delay by code (ps) | First edge shift (ps) | Line, replay (min) |
|---|---|---|---|---|---|
| tt 1 | 0.061 / 0.116 | 0.364 / 0.205 | 812.0 to 846.5 | 1.6 | 4.6, 4.6 |
| tt 2 | 0.074 / 0.061 | 0.250 / 0.241 | 825.2 to 857.6 | 1.5 | 4.9, 4.6 |
| ss 1 | 0.052 / 0.131 | 0.552 / 0.280 | 1144.0 to 1193.2 | 28.8 | 4.5, 4.5 |
| ss 2 | 0.059 / 0.056 | 0.360 / 0.329 | 1164.4 to 1210.1 | 37.8 | 4.8, 3.9 |
| ff 1 | 0.084 / 0.100 | 0.249 / 0.159 | 597.6 to 623.6 | 1.9 | 5.2, 4.8 |
| ff 2 | 0.064 / 0.056 | 0.188 / 0.168 | 607.1 to 629.9 | 1.7 | 5.5, 4.7 |

The delay from a phase node to clk_out differs by 23 to 49 ps between codes, and the worst step of sample 1 is the same pair at every corner (code 6 to 7: 49.7, 35.0 and 58.6 ps at tt, ss and ff). Codes of one leaf group share everything after their leaf gates and still differ by up to 45 ps (ss sample 1), so most of the spread is in each code's own tap inverter and leaf gates. On nominal devices (the same command with `--corner tt,ss --samples 0`, same commit) the delays lie within 3.4 ps at tt and 2.9 ps at ss, and clk_out's DNL is 0.032 and 0.022 LSB, so the spread is mismatch. It raises the DNL at clk_out to 0.19 to 0.55 LSB, against 0.05 to 0.08 on the same phase nodes. ss sample 1 is over 0.5 LSB at clk_out, although the dnl row of the specification is judged on the phase nodes.

At tt and ff the first rise after any step is within 1.9 ps of the settled one. At ss the up walk is within 3.0 ps, but the first rise after a down step into an even code comes 7 to 38 ps late, and 37.9 ps on nominal devices. mux32 is meant to switch the tree while the old and the new phase are both low. At ss, though, select0 (the slowest select line, because it drives all 16 leaf pairs) crosses vdd/2 1.28 to 1.34 ns after the old phase falls, which is 90 to 150 ps after the new phase, one step earlier, has risen (ss sample 1, the first four such steps of the down walk). At tt it crosses 240 to 270 ps before that rise. The late edge is clean, and it belongs to the narrower first pulses after a down step that the duty reading already leaves out.

### Reference duty

Every other bench drives clk_ref at 50%. `make input-duty` runs the mismatch bench with the reference at 47% and 53% (`--duty`, both the line and the replay), and `signoff sim signoff/long/whitap.toml duty47 duty53 --samples 0 -j 6` on commit 4e0b934 ran it on nominal devices at each corner:

| Reference duty, corner | Phase nodes (%) | Output, lowest and highest code (%) | Bypass output (%) | Narrowest pulse (ps) | cal_error_steps |
|---|---|---|---|---|---|
| 47%, tt | 47.1 to 47.4 | 47.30 to 47.64 | 47.25 | 1181 | 2 |
| 47%, ss | 47.3 to 47.6 | 47.53 to 47.86 | 47.28 | 1181 | 2 |
| 47%, ff | 47.5 to 47.9 | 47.45 to 47.80 | 47.01 | 1175 | 2 |
| 53%, tt | 53.1 to 53.5 | 53.50 to 53.85 | 53.25 | 1075 | 2 |
| 53%, ss | 53.4 to 53.7 | 53.93 to 54.30 | 53.27 | 1060 | 1 |
| 53%, ff | 53.5 to 53.9 | 53.52 to 53.92 | 53.00 | 1074 | 2 |

The output duty follows the reference point for point, with the line and the tree adding 0.3 to 1.3 points. On the 15 mismatch samples at 50% the worst code spans 49.2 to 52.9%, and ss sample 3 reads 52.94%. The duty row therefore holds on every sample for a reference of 50%. A reference above 50% by more than 0.06 points (ss sample 3) to 1.7 points (nominal devices) takes the output past 53%, while on nominal devices a reference down to about 46.7% still keeps it above 47%. Nothing in the line or the mux corrects the input duty, and the duty-cycle corrector after the select that the specification leaves to later work is the cure. Earlier runs at 47% with samples 1 and 2 at tt and ff (a2a5a6e, with the short stand-in for the mux part) gave 46.5 to 47.7% at the output, and 53% at tt samples 1 and 2 gave 54.1 and 54.2%.

### Clock switch with clk_ref stopped (switch bench)

mux32's switch hands clk_out from one clock to the other on two falls of each side's own clock, so a side whose clock has stopped cannot let go by itself. pd therefore clears the tree side: tree_hold at once, and tree_enable on the line's next fall while the line still runs, or, with the line still, once pd has been high for mux32's wait (about 27 ns, 19 at ff and 42 at ss, an RC of a long narrow NMOS on a gate capacitor) and the tree clock has held still as long. A powered-down line passes its last slow edges within about 21 ns, so by then no edge is left to cut. The select flip-flops clear once tree_enable is clear, and the bypass side clears in the logic's reset (pd high, bypass low) once the reset and a still clk_bypass have lasted the same wait. Every flip-flop of the switch is therefore cleared after reset whether or not either clock runs.

`python3 -m whitap.switch`, bench `switch` at every corner, drives mux32 and obuf (100 fF) from tap stand-ins: clk_ref through rx, 0.4 ns plus k T/32 later at the matrix tap inverter of tap k, passing edges only while pd is low (from 2 ns after its fall) and stopping with clk_ref. Only the five taps that the bench selects (0, 7, 13, 21 and 31) move, and the other 27 rest low, so the charge that moving taps couple through the tree's open switches is left out. rx's output is the bypass clock, as in dll_core, and sel, bypass and pd come through 2 kohm and 10 fF at the logic's timing, pd 40 ns after bypass. The run starts from power-up with bypass asked (RESET, one cycle of WAKE, then BYPASS), and then stops clk_ref five times in tree mode: at codes 0, 21, 13, 31 and 7, stopped low, high, high, low and high, with bypass 45 ns after the stop, 45 ns after, 1.3 periods before it, 0.3 and 0.45 periods after it, and clk_ref back 2.1 ns, 0.35 ns and 1.0 ns after pd, 3.0 ns before it and 5.3 ns after it. Each stop first returns to tree mode as the logic leaves BYPASS (pd low, bypass low 10 ns later), and the bench fails if the output is not on the tree when the clock stops. It reads the narrowest clk_out pulse of each case from the stop on (a partial runt counts as 0) and counts the clk_bypass cycles that do not reach clk_out from five cycles after the later of bypass, the restart and 45 ns after pd. Figures from `signoff sim signoff/whitap.toml switch --corner tt` (and ss, ff) on commit 0b17b99, schematic:

| Figure | tt | ss | ff |
|---|---|---|---|
| narrowest clk_out pulse, any case (ps) | 1198 | 1190 | 1210 |
| partial runts, missing clk_bypass cycles | 0, 0 | 0, 0 | 0, 0 |
| bypass_enable high after pd, stops at codes 0 and 21 (ns) | 31.2, 33.3 | 46.4, 48.4 | 23.6, 23.2 |
| cycles after the start of the count before clk_out follows, largest | 0 | 3 | 0 |
| analysis time (s), simulated ns | 448, 992 | 423, 992 | 481, 992 |

With the line stopped, clk_out thus follows clk_bypass 23 to 49 ns after pd. The case that restarts clk_ref 3.0 ns before pd found the first version of the clear, which acted at the rise of pd once the tree had been still: at ff the restarted line's first edge reached the tree as pd rose and the clear cut it to 142 ps (clean-clone CI run of commit a88557f, `doc/failures.md`).

### Supply ripple (supply bench)

`python3 -m whitap.supply`, bench `supply` at tt for the stretch row supply_jitter, finds the band and the lock control on the line deck (2.9 core-minutes) and then starts dll_core there, with sel at 31, clk_ref at 400 MHz from its own clean source, and 20 mV peak-to-peak of 50 MHz on the IP's vdd from 40 ns. A ripple period is exactly 8 reference cycles. clk_out creeps by about 35 ps over the first 20 ns while the loop takes out the lock point's offset, so the figure without ripple is read from 20 to 40 ns, the ripple's first two periods settle, and the next three (24 cycles) are measured: the peak-to-peak of clk_out's rising edges against the reference grid. The figure without ripple is printed beside it because at 50 steps a cycle the simulator's own timing error is a few ps.

The loop runs closed (arm high from the start), because that is how the IP meets ripple in use: the pump answers the rippled line delay and moves vctrl. An earlier plan of the bench held vctrl on the filter with the pump disarmed and read 84.5 ps (commit f0e4564), so the loop adds a few ps and does not cause the jitter. On commit 2e96e15 (`signoff sim signoff/whitap.toml supply --corner tt`, extracted interpolator, schematic elsewhere) clk_out moved 91.0 ps peak-to-peak with ripple and 10.8 ps without, against the stretch limit of 15 ps, and in the clean-clone CI run of commit 0117e8d 96.1 ps with ripple and 9.6 ps without. vctrl moved 4.96 mV and vcp 20.8 mV peak-to-peak (5.09 and 21.1 mV in the CI run): vcp follows vdd, so the delay cells' PMOS sources keep their current, but each cell swings from rail to rail and its delay follows vdd, about 3 to 4 ps per mV over the line. Meeting the row would take a supply of its own for the line or cells whose swing does not follow vdd; neither is built, and the row stays in `signoff/pending` (supply-jitter). The bench costs 11.9 core-minutes against the 8 planned (`doc/failures.md`).

### Logic bench

`python3 -m whitap.logic_bench` runs 51 cocotb cases on Icarus with the RTL closed around the model, stepped every reference cycle, and the Icarus reset test. The model takes the typical parameters of `tests/cases/model_tt.json`, which `scripts/gen_model_cases.py` writes from the folder of a model bench run at tt and whose `source` names that run (`signoff sim signoff/whitap.toml model --corner tt` on commit b1b408d, schematic, 1.7 pF filter). The same script scales its delay tables into the two slow-band sets. The cases cover lock from reset at 300, 400 and 500 MHz with 46% and 54% duty, the fastest band slow at the preset (2.1 T and 1.5 T) with clk_cfg exactly clk_ref / 4 and 100 ppm off, clk_ref stopped in LOCKED for 20 ns and 30 ns (too short for ph0_alive to stop, so the loop stays LOCKED with vctrl moved by the droop alone), 200 ns and 1 us (PAUSE, then TRACK and LOCKED with no band search, locked again 0.24 us after the clock returns), a stop whose clock returns at 500 MHz after 300 MHz (lol and a new band search) and the other way round (TRACK with the old band), a line that clears slow but cannot reach one period (TRACK times out, with and without auto_relock), a 100 us hold, a hold that flags lol, a hold taken in WAKE, BAND and ACQ, bypass, every select code both ways, a walk across the carries 7 to 8, 15 to 16 and 31 to 0 both ways with the sel pins watched at every time step (one pin a step), the select held at 0 in RESET, calibration on the model's own midpoint, on a midpoint for which each of the seven settings is best (a quarter of the comparator's offset from exact), and on one that cannot be trimmed (cal_fail at -3), searches cut by a pause, by bypass and by hold, stops of 30 to 60 ns at 300, 400 and 500 MHz around the pause threshold, each at 8 phases of ph0_alive with the clock returning off its old grid, PHASE written during a stop (from the first missing edge into PAUSE, 5 to 21 and 28 to 3 both ways round, at four phases of clk_cfg), in HOLD with the clock stopped and in BYPASS, and bypass requested in PAUSE with the clock back before pd, after pd and after the clear. The calibration cases also check two strobes a decision, swap 0 then 1, with at least 16 reference cycles between the release of spc_rst and the strobe, which covers the comparator's retimed release, its window of 8 cycles and its close. The model counts a strobe once 11 reference cycles follow the release. The lock, register and bypass cases also check that preset is driven only in WAKE and BAND and that pd comes with every code 0. `signoff sim signoff/whitap.toml logic` on commit d86492f reported 0 failures in 51 cases and 0 unknown outputs after reset (on commit 40ec549, with 50 cases, it took 1.2 core-minutes). In the 30 ns stop vctrl moved by 0.08 uV, the model's droop, and locked stayed high.

### Logic flow (flow bench)

The logic goes through the stock OpenROAD flow with one script (`whitap/flow.py`, with `flow/config.mk` and `flow/whitap_logic.sdc`). Yosys reads the SystemVerilog with slang. The flow repairs against the kit's slow and fast libraries together, and the routed block is then timed with one corner loaded at a time on its own extracted parasitics, with a 5% derate. lead, lag, slow, spc_out and ph0_alive come from dll_core with no clock relation, so they are asynchronous and only bounded to 2 ns into their synchronisers. The controls to dll_core are bounded to 3 ns from their flip-flops, because the analog blocks use them as levels. The SDC assumes that the host releases rst_n on clk_cfg, as an APB reset, and times recovery and removal. The logic's power is read at typical from a zero-delay gate-level run of the locked state in Icarus (`flow/power_testbench.sv`, ph0_alive at 25 MHz, the bus idle), so start-up, calibration, bus traffic and glitches are not in it. On commit 4788716 (`signoff sim signoff/whitap.toml flow`, routed layout) synthesis gave 969 cells, 110 of them flip-flops, in 14,662 um2, and the figures in the results table. The worst setup path is the 2 ns bound on the status inputs, and the worst hold path an APB input at the fast corner. That run was made before the walker change of commit 6843987. `make flow` on commit a88557f, with that change, gave 1.70 and 1.88 ns of setup slack at slow and fast, 0.34 and 0.110 ns of hold slack, no route or antenna violation and 1.00 mW, in 4.5 core-minutes, and `doc/logic_layout.png` is that routed block (`make flow-plot`, 221 by 221 um).

## Verification

`signoff/whitap.toml` includes an exact copy of the locked limits in `signoff/whitap.limits.toml`, lists the leaf blocks as cells and defines the benches that CI runs. Non-leaf levels (matrix, dll_core) are included by the decks; interp is listed with its trim banks as one cell with its layout, so every bench simulates its extraction. `signoff/interp.toml` is the interpolator's own configuration of kind analog: it includes the locked `signoff/interp.limits.toml`, draws nothing itself (`make layout` does, before `signoff run`), and judges DRC, LVS and interp_residual on the extracted layout. `make test` runs it beside `signoff/whitap.toml` at low priority. Four planted faults are patches applied to a copy:

| Fault | Slip | Row that catches it |
|---|---|---|
| `tests/faults/band_load_short.patch` | band load caps of dcell typed at the switches' 0.13 um length | range_low |
| `tests/faults/pump_current_four.patch` | pump sources typed four times their width | loop_bandwidth |
| `tests/faults/acq_exit_early.patch` | sequencer leaves ACQ before slow reads 0 | logic_bench |
| `tests/faults/trim_contact.patch` | gate contact of an enable device left out of the trim bank's layout | lvs (signoff/interp.toml) |

Every row not yet met, and every part of the specification not yet built, is in `signoff/pending` with its reason. The pytest tests cover the spacing measurement (with phase 32 shifted, so an end-point LSB would fail), the loop bench's measurements and settle test, the model's equations and parameter files, the block runs' measurements, the pump runs' measurements, the logic bench's harness, the trim search (in Python, and the RTL module against it), the matrix and mux benches' measurements, and the readings of the switch, supply and flow benches, on signals and reports with known answers.

## Documents

- `doc/design_review.rst`: the review tables, one row for each finding, with its fix and the run that covers it.
- `doc/failures.md`: the design failures met so far, each with its cause and fix.
- `doc/interp_layout.png`: the drawn interpolator, from `make layout-plot` on commit 36806bf (`scripts/plot_layout.py`).
- `doc/logic_layout.png`: the routed logic, from `make flow-plot` on commit a88557f (`scripts/plot_layout.py`).
- `doc/lock_transient.png`: the lock at tt, from the loop bench in the clean-clone CI run of commit dd0b244 (`scripts/plot_lock.py`).
- `doc/tuning_curves.png`: tuning curves of the first cell, not redrawn since.
