Design review
=============

Three reviews read the specification and the plan, worked cases through them and reported the faults they could show, and a fourth read the landed circuits, logic, model and benches. Nothing was simulated for the first three; the fourth's cases were checked on a clean-clone CI run and on matrix bench runs. The tables keep each failing case, how severe it is, what was changed, and the run or test that covers it. Status is as of this landing. "Not built" means the part that carries the fix is not in the project yet, and its row in ``signoff/pending`` carries the rule. "Outside CI" means the bench exists but runs from ``make matrix`` or ``make mux`` because of its run time.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The slow sampler took phase 14 on phase 0 itself. In lock the falling edge of phase 14 leads the clock by only 56 to 156 ps, inside the flip-flop's setup, so ``slow`` reads 1 in a correct lock and the loop relocks for ever.
     - high
     - The sampler clock is phase 0 delayed by about 150 ps through a matched buffer pair (``fld``).
     - ``benches/pfd_fld.sp`` at tt: slow reads 0 at D = T for 46, 50 and 54% duty and 1 at 1.5 T. The threshold sweeps at ss and ff were development runs outside the project.
     - run at tt
   * - 2
     - With vcn following vctrl the starving NMOS sits in weak inversion at the bottom of the window, beta reaches 0.55 to 1.2 and the bandwidth 35 to 57 MHz.
     - high
     - ``bias`` is a V-to-I converter with rppd degeneration and the pump current is a fixed copy of its current, so beta = T / (N R C).
     - The model bench measures each band's tuning curve at every corner and prints ``bandwidth_mhz``, the worst closed-loop bandwidth over every band's lock point in the window from 300 to 500 MHz; the loop bench prints beta at lock.
     - run
   * - 3
     - Phase 0's tap drove the PFD and every other user while phase 32's drove two loads, which lands 25 to 95 ps in the static phase error and pushes the spacing comparator past the trim reach.
     - high
     - Every phase node drives two identical taps and nothing else. Phases 0 and 32 reach the PFD through identical tap and buffer paths, and other users hang off a second buffer.
     - Loop bench prints ``tap_skew_ps`` (11.7 ps at tt) and ``spe_ps`` (11.5 ps at tt); ``make pfdcp`` gives 521 ps both-on and 13.5 ps equivalent error at ss.
     - run
   * - 4
     - The mux transmission gates sat on the phase nodes and moved the selected phase by 30 to 40 ps.
     - high
     - ``mux32`` is fed from its own tap on every node.
     - Matrix bench prints ``sel_shift_ps``: 1.46 ps at tt sample 1, 0.9 to 2.5 ps at ff samples 1, 2, 3 and 5, and 2.0 to 3.9 ps at ss samples 1 to 5, above the 2 ps aimed at.
     - open at ss, outside CI
   * - 5
     - ACQ ended after four toggles of ``slow``, which a logic clock of exactly clk_ref / 4 can never see.
     - high
     - ACQ ends at the first change of the synchronised ``slow`` (revised again by case 3 of the second review).
     - Logic bench at exactly clk_ref / 4 and 100 ppm off (case ``slow_fastest_band``), with the model stepped every reference cycle.
     - run
   * - 6
     - A stopped clk_ref in LOCKED leaves DN on, the line stalls and ``locked`` stays 1.
     - high
     - ``clkmon`` sends a 25 MHz bit to the logic, which disarms the PFD and restarts when it stands still.
     - Logic bench stops clk_ref for 20 ns and for 1 us in LOCKED (case ``clock_stop``): lol, restart through WAKE, relock. The pfd and cp bench with a stopped clock is not built.
     - partly run
   * - 7
     - The select retiming waited 0.4 ns after the output's fall and could reach the rise of the old phase at ss, leaving a runt.
     - medium
     - The retiming flip-flops are clocked by the mux output edge directly.
     - Mux bench over every code both ways with the line's own edges (tt and ss samples run, ff not finished).
     - outside CI
   * - 8
     - Hold ran under the LOCKED rules, so droop past the sampler window (lead and lag) restarted the sequence from RESET.
     - medium
     - A HOLD state flags lol but never restarts, and leaving it returns to TRACK (revised by case 4 of the second review).
     - Logic bench, 100 us hold with auto_relock (case ``hold_100us``).
     - run
   * - 9
     - Switching bypass at a fixed delay after the selected phase fell left a runt for sel = 11 to 14.
     - medium
     - A glitch-free clock switch stops the old source low before enabling the new one on its falling edge.
     - Mux bench toggles bypass at every code (tt and ss samples run, ff not finished).
     - outside CI
   * - 10
     - About 1500 transistors for 600 ns took 30 minutes a corner, and CI would take 90 to 150 minutes.
     - medium
     - The loop run is 300 ns; dummy taps load with MOS caps; the core-minutes of each bench are recorded in the README.
     - README run table: 3541 flattened transistors; the loop run lasts the model's lock time plus 70 ns, and takes 19.1 to 21.6 core-minutes a corner in the clean-clone CI run, so no corner needs the two-run scheme. That CI run took 27.4 minutes on 8 cores.
     - run
   * - 11
     - A swap of the band bits cannot fail ``band_overlap``, so that planned fault would fail CI.
     - medium
     - The planted line fault is the band load caps typed at the switches' length.
     - ``tests/faults/band_load_short.patch`` in the faults check.
     - met
   * - 12
     - Arming on a falling edge of phase 0 pairs edges only for D between T/2 and 3T/2, and the hand-over can land at 1.52 T.
     - medium
     - The PFD is armed on a rising edge of phase 17, which pairs edges for any D below 1.88 T. Phase 16 lost every second compare at ss once phase 32 was more than 0.12 T off, because the reset outlasted the gap to the next arming edge.
     - Scratch runs of the PFD alone at tt, ss and ff (D from 0.56 T to 1.64 T, phase sources through inverters): every cycle from 0.84 T to 1.20 T at ss, the right sign up to 1.56 T at ss, above the fld threshold. The logic bench hands over at the model's threshold. A transistor loop started near 1.5 T at ss is not run.
     - partly run
   * - 13
     - A binary band search on lead and lag reads a line shorter than T/2 as slow because the samplers alias.
     - medium
     - The search walks the bands in order and reads ``slow`` at the preset (direction revised by case 2 of the second review).
     - Logic bench from reset at 300, 400 and 500 MHz with 46% and 54% duty, and the model bench's ``lock_us`` at every corner.
     - run

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - RESET waits for ``ph0_alive`` while pd holds the bias off, so the line passes no clock and the sequencer never leaves RESET. A restart after BYPASS hangs the same way.
     - high
     - RESET is left on enable alone. A WAKE state with pd low and preset on waits for ``ph0_alive`` before BAND.
     - Logic bench from reset and after bypass (cases ``lock_from_reset``, ``bypass``).
     - run
   * - 2
     - Above about 2.4 T ``slow`` reads 0 again, so a search from the slowest band can keep a band whose line is 2.6 T at the preset and lock on 3 T.
     - high
     - The band search starts from the fastest band (revised by case 3.1 below). The loop bench keeps the band that the same rule picks from the model's measured tuning curves.
     - A development run of fld alone at tt shows the case: slow reads 0 at D = 2.6 T and 1 at 2.2 T and 1.5 T. The logic bench checks the kept band against the model's readings in every lock-from-reset case.
     - run
   * - 3
     - With the logic at clk_ref / 4, ``slow`` can repeat 1, 1, 0, 0 once per logic cycle while ACQ pumps both ways at the threshold, and the synchroniser never sees it change.
     - high
     - ACQ pumps up only while ``slow`` is 1 and never down, and ends when ``slow`` reads 0.
     - Logic bench at exactly clk_ref / 4 with the fastest band slow at the preset (case ``slow_fastest_band``); fld has no down output.
     - run
   * - 4
     - Leaving a long HOLD goes straight to TRACK. With the line drifted past 2 T the PFD pulls to 3 T or never locks.
     - high
     - If lol was flagged during HOLD, clearing hold restarts from BAND.
     - Logic bench holds while the line is moved, so lol is flagged, and leaves through BAND (case ``hold_with_loss``).
     - run
   * - 5
     - The planned runs add up to 255 core-minutes against the plan's own cap of 200.
     - medium
     - Each bench gets a time cap in ``signoff/whitap.toml`` and its measured core-minutes go into the README run table. The matrix and mux transients are to be cut to the settled cycles they measure.
     - README run table; the matrix and mux benches exceed their share and run outside CI.
     - open

Review after the first loop
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 3.1
     - Keeping the slowest band that does not read slow can leave a band that cannot reach T at the top of its window.
     - high
     - The search probes from the fastest band, stops at the first that reads slow and keeps the slowest that read fast (lead 1, slow 0), or the fastest.
     - Logic bench from reset at 300, 400 and 500 MHz with 46% and 54% duty checks the kept band and the lock point inside the window; the model and loop benches keep their band by the same rule at every corner.
     - run
   * - 3.2
     - fld pulsed down while the synchroniser still held an old ``slow``, so ACQ could stall at the threshold, and the planted early-exit fault could not fail.
     - high
     - fld and cp have no down acquisition path. ACQ also ends after 64 logic cycles with lol when ``slow`` never clears, and TRACK is never entered while ``slow`` reads 1.
     - Logic bench with the fastest band at 2.1 T and 1.5 T at the preset, clk_cfg exactly clk_ref / 4 and 100 ppm off; ``tests/faults/acq_exit_early.patch`` fails it.
     - run
   * - 3.3
     - One filter for every corner spread beta 2.2 : 1, and the bandwidth at 500 MHz could pass 20 MHz.
     - high
     - The line's fixed delay was cut (band 0 at the top of the window is 1.92 ns at ss), the bias pole raised to about 28 to 41 MHz, and the filter set to 1.7 pF from the model's bandwidth at every lock point. The loop run lasts the model's lock time plus 70 ns.
     - Model bench ``bandwidth_mhz`` at every corner; loop bench lock and lock_held at every corner.
     - run
   * - 3.4
     - The static phase error budget used parts that the loop had measured larger, and the loop read 43 ps at ss.
     - high
     - A third dummy cell leads every row, so phase 0 no longer carries the row clock's sharper edges. The loop bench prints the tap skew, the pump's error at zero error and the rest.
     - Loop bench ``spe_ps`` with its parts at every corner.
     - run
   * - 3.5
     - The run caps sat below the runs they capped.
     - high
     - Caps are set from measured run times; ``option klu`` in transient decks; the spacing comparator decides in 16 cycles.
     - README run table. The matrix and mux benches take 18 to 29 and 31 to 40 core-minutes a sample and run outside CI.
     - open
   * - 3.6
     - The duty of the phase nodes fell from 47% to 41% along the line, so clk_out could not hold 47 to 53%.
     - high
     - The cell's internal node carries a balance load equal to the phase node's taps, and each band cap is half NMOS, half PMOS.
     - Loop bench prints the duty range of phases 0 to 32 at every corner; the mismatch bench prints every node's duty; the mux bench drives mux32 from the line's own edges.
     - run

Review of the landed design
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 4.1
     - The calibration cannot converge: the comparator senses phases 0, 2 and 4 after three lead cells and the averaging chain, where a trim step moves phase 2 by 0.04 to 0.28 ps, and its own sense paths differ by about 25 ps.
     - high
     - The comparator weighs the interpolator's own intervals through matched sense outputs, and each decision is taken in both orders.
     - Mismatch bench (calibration row) and the comparator's block run (bench spc, row spc_resolution).
     - run outside CI: the chopped comparator meets spc_resolution on every sample at every corner in CI, and the mismatch bench gives cal_error_steps of 1 at tt, ss and ff on one sample each (commit b79a1ad); each search ends one setting early because the sense outputs read 12.3, -3.8 and 1.4 ps of 2 m - a - b at the rows' best setting (``signoff/pending``)
   * - 4.2
     - The search can only end on -3, -1, +1 or +3.
     - high
     - A search that can end on each of the seven settings, one definition in the RTL that the Python copies are tested against.
     - Logic bench, one case for each setting and the untrimmable case; tests/test_trim_search.py feeds rtl/whitap_trim_calibration.sv and whitap/trim_search.py every decision sequence and compares them.
     - run: the logic bench's 41 cases pass, each of the seven settings is reached, and the RTL and Python searches agree on all 15 sequences
   * - 4.3
     - A stopped clk_ref left dn on until the logic disarmed the PFD, so any gap drove vctrl to its floor, raised lol and cost a 0.8 us relock.
     - high
     - The PFD cuts a lone pulse after 1.0 to 1.8 ns (an RC timer through the disarm gate). The logic pauses while ph0_alive is still (state PAUSE, status bit paused), keeps vctrl and the band, and resumes in TRACK, or in BAND when slow reads 1. The model pumps nothing while the reference is stopped.
     - The pump runs of the model bench stop the reference for 5 ns, 30 ns, 100 ns and 1 us in lock at every corner: each stop cost one cut pulse of 27 to 37 mV (about 105 to 150 ps of delay) until the flag of row 5.2, and the control droops by under 1 ps/us during it. Logic bench: 20 ns and 30 ns (too short to pause), 200 ns and 1 us stops resume without a band search.
     - run; the lone pulse is kept off the pump since row 5.2
   * - 4.4
     - The loop was not shown settled: its last 20 cycles spanned 12 to 13 ps at ss and ff.
     - high
     - The loop bench runs until a settle test passes (straight-line slope under 0.05 ps/ns and two-cycle means within 1 ps of the line over 20 cycles) or a cap, and prints the wander, drift and settled time. The clock monitor has its own sense buffer. Most of the wander traced to the simulator's error at the bench's 50 ps step.
     - Loop bench at every corner: wander_ps, drift_ps_per_ns, settled.
     - run: the whole loop run is made at a 12.5 ps step, a run unsettled at its cap withholds lock_ns, held_ns, spe_ps and wander_ps, and tt, ss and ff settle (commit 9017050)
   * - 4.5
     - The PFD and pump balanced at +4 to +20 ps of input offset, and the extracted interpolator put the ff static error at 25 ps.
     - high
     - Identical or2 fronts on both steering drives, with the turn-off edges matched, and cascode bias branches at I/4.
     - Model bench prints pump_balance_ps and its parts at every corner (+1.0, +5.0 and -2.7 ps); the loop bench prints the static error's parts and runs on the extracted interpolator.
     - run
   * - 4.6
     - DNL and INL took the LSB from each run's own span and skipped the wrap step.
     - medium
     - The LSB is T/32 of clk_ref, and the loop bench measures the 32 output steps with the wrap step.
     - Loop bench out_dnl_lsb, out_inl_lsb, out_wrap_dnl_lsb at every corner; spacing tests with phase 32 shifted by 0.3 LSB.
     - run
   * - 4.7
     - Every bench drives clk_ref at exactly 50%, and nothing corrects the input duty.
     - medium
     - The datasheet states the input duty for which the duty row holds.
     - Mux part at 47% and 53% input duty.
     - run: the mismatch bench at 47% and 53% reference duty on nominal devices at each corner gives 47.3 to 47.9% and 53.5 to 54.3% at the output (``make input-duty``); the README states that the row holds for a 50% reference
   * - 4.8
     - The powered-down IP drew about 0.3 mA through the preset divider and the comparator's reference.
     - medium
     - pd gates both, and preset is driven in WAKE and BAND only.
     - Loop bench pd_current_ua at every corner; logic bench checks preset and every code under pd.
     - run
   * - 4.9
     - TRACK has no time-out, hold is ignored before TRACK, TRACK is entered armed before HOLD, the walker follows PHASE in RESET, and an aborted search leaves its trim.
     - medium
     - TRACK time-out with lol, hold in every state after WAKE, sel 0 in RESET, an aborted search restores the last good setting.
     - Logic bench.
     - run: the logic bench has a case for each repair (TRACK time-out with and without auto_relock, hold in WAKE, BAND and ACQ, sel 0 in RESET, a search cut by bypass and by hold)
   * - 4.10
     - mux32 turns the binary select into Gray code behind its sampling flip-flops, so skewed select bits can pick a phase that is not adjacent.
     - medium
     - The logic drives Gray code and mux32 samples it directly.
     - Mux part with select skews up to 100 ps.
     - run: the logic drives sel0..sel4 in Gray code from its flip-flops (logic bench case across 7 to 8, 15 to 16 and 31 to 0), mux32 samples them without the xor stage, and the mux replay skews the bits by 0 to 100 ps in both orders at twelve steps with no runt on 15 samples
   * - 4.11
     - The mismatch benches cost 20 to 40 core-minutes a sample and cannot run in CI.
     - medium
     - One mismatch bench of about 6 core-minutes a sample.
     - CI under 200 core-minutes with the mismatch rows judged.
     - open: one mismatch bench runs the line, the calibration and the mux replay, but a sample costs 11.6 to 17.7 core-minutes, so it runs outside CI with three recorded attempts (signoff/pending)

Review after the loop, calibration and mismatch work
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 5.1
     - Bypass set while clk_ref is stopped never reaches clk_out. In PAUSE the logic raises pd 40 ns after bypass with no reference edge between, and mux32's tree-side flip-flops let go only on the line's own edges, with their resets tied off, so the switch never hands over. The same flip-flops have no defined state at power-up.
     - high
     - mux32 takes pd. pd clears tree_hold at once, and tree_enable once pd has been high for about 27 ns (19 at ff, 42 at ss) and the tree clock has held still as long, so neither a line that still passes slow edges after pd nor one whose clock restarts as pd rises is cut. The select flip-flops clear once tree_enable is clear, and the bypass side clears once the logic's reset (pd high, bypass low) and a still clk_bypass have lasted the same wait.
     - Switch bench (tt, ss, ff): clk_ref stopped in tree mode, bypass and pd, then the restart, and bypass from the logic's reset, judged by the project rows bypass_stopped_pulse and bypass_stopped_missing. Logic case bypass_in_pause.
     - run: the switch bench on commit 0b17b99 at tt, ss and ff, narrowest pulse 1198, 1190 and 1210 ps, no missing cycle; the first clear, at the rise of pd, gave 142 ps at ff in the CI run of commit a88557f
   * - 5.2
     - A stop shorter than the monitor's detection leaves the logic LOCKED while the one lone PFD pulse has moved the delay by 105 to 150 ps.
     - high
     - A flag set by row 0's first cell (phase -8) and cleared by phase 17 gates the down output, with a matching gate tied high on the up output, so a lone phase 32 edge pumps nothing. The cut timer reads the flops ahead of the gates and still disarms the detector.
     - Model bench pump runs at tt, ss and ff: stops of 5 ns, 30 ns, 100 ns and 1 us in lock, turned into delay with the corner's own Kdl, and the flag's compares at 0.84 to 1.2 T at 300 and 500 MHz. Logic case clock_stop at 30 ns. Loop bench at tt with the flag.
     - run: every stop within 1 ps at tt, ss and ff (commit 6e01fde) and at ss -40 C (commit 83d0253), no compare of the wrong sign; at ff, 105 C and 1.14 V the filter's droop (13.2 ps/us) moves a 1 us stop by 13.2 ps (filter-droop-hot)
   * - 5.3
     - The logic releases spc_rst on clk_cfg with no relation to sense_b, so a release near the rise of b splits the comparator's window unevenly.
     - medium
     - The comparator retimes the release on the fall of b.
     - spc bench with the release swept across a period of b.
     - run: spc bench at tt, ss and ff, two samples each (commit bc3cfef), ten release instants over a period of b with no miss, dead_zone 4.6 to 6.0 ps
   * - 5.4
     - The walker kept stepping while the line was stopped, so a PHASE write in PAUSE reached mux32 as one jump of 16 codes with a pulse of 0.35 to 0.95 ns at clk_out.
     - medium
     - The walker stands still in PAUSE and from the entry into BYPASS, and each step needs a toggle of the synchronised ph0_alive within its step period, so at most one one-pin step passes before the sequencer sees a stop.
     - Logic cases select_in_pause (96 trials), select_in_bypass and select_stopped_in_hold. The walker of the earlier logic fails all three.
     - run: the logic bench on commit 6843987, 50 cases, 0 failures
   * - 5.5
     - The calibration ends 1 to 3 steps off on 8 of 15 samples, because the three sense paths are not copies of one path.
     - high
     - The late sense input is row 0's first cell output through an identical sense inverter, judged at the loop's own band and bias.
     - interp bench at the lock point, mismatch bench on 15 samples.
     - open: the interp bench reads the sense offset at the line's own lock point (commit 4a8fce6); the late input from row 0's first cell read worse at ss and ff and was not kept (interp-sense-offset, calibration)
   * - 5.6
     - The loop never settles within its run: the 50 ps step adds 2 to 5 ps of error a cycle, and beta at ss is only 0.065.
     - high
     - Pump current scaled with the band code, and the settle test judged at 200 steps a cycle.
     - Loop bench at every corner; model bench beta and bandwidth_mhz at every corner.
     - run: the pump current falls with the band code (beta 0.094, 0.071 and 0.103 at tt, ss and ff, within 1.44 to 1, but ss short of 0.1 because band 0 also locks at ff at 480 MHz), the whole loop run is made at 200 steps a cycle, and tt, ss and ff settle at 150, 177.5 and 130 ns with 1.6 to 2.6 ps of wander and 0.8% undershoot at most (commit 5442556); ss costs 25.5 core-minutes against 22 (loop-cost)
   * - 5.7
     - DNL and INL are read on the line's phase nodes only, not at clk_out.
     - medium
     - The mux replay prints the 32 steps at clk_out with the wrap step.
     - Mismatch bench.
     - run: out_dnl_lsb and out_inl_lsb on all 15 samples (commit 9181328), DNL 0.23 to 0.63 LSB at clk_out (out-steps)
   * - 5.8
     - At ff, 1.26 V and 105 C the loop settles 46.6 ps off.
     - high
     - Smaller steering switches (7.5u, 1u).
     - Project row static_phase_error_hot.
     - run: 17.4 and 16.7 ps at 1.14 and 1.26 V (commit 6e01fde)
   * - 5.9
     - At ff, 1.26 V and 105 C the slowest band reaches only 328.5 MHz.
     - high
     - Band caps long and narrow (0.64u and 1.6u by 1 um).
     - Project row range_low_hot.
     - run: 274.2 and 287.2 MHz at 1.14 and 1.26 V (commit 949a3d3)
