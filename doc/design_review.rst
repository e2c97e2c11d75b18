Design review
=============

Two reviews read the specification and the plan, worked cases through them and reported the faults they could show. Nothing was simulated for either review. The table keeps each failing case, how severe it is, what was changed, and the run or test that covers it. Status is as of the last landing. "Not built" means the part that carries the fix is not in the project yet, and its row in ``signoff/pending`` carries the rule.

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
     - ``benches/line.sp`` prints Kdl over the window in every band; the loop bench prints beta from the measured gain and pump current. ``model.bandwidth_mhz`` is not built.
     - partly run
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
     - Matrix bench with sel = 5 against sel = 21 is not built.
     - not built
   * - 5
     - ACQ ended after four toggles of ``slow``, which a logic clock of exactly clk_ref / 4 can never see.
     - high
     - ACQ ends at the first change of the synchronised ``slow`` (revised again by case 3 of the second review).
     - Logic bench is not built.
     - not built
   * - 6
     - A stopped clk_ref in LOCKED leaves DN on, the line stalls and ``locked`` stays 1.
     - high
     - ``clkmon`` sends a 25 MHz bit to the logic, which disarms the PFD and restarts when it stands still.
     - ``benches/pfd_fld.sp`` shows ``ph0_alive`` toggling; the logic bench with a stopped clock is not built.
     - partly run
   * - 7
     - The select retiming waited 0.4 ns after the output's fall and could reach the rise of the old phase at ss, leaving a runt.
     - medium
     - The retiming flip-flops are clocked by the mux output edge directly.
     - ``benches/mux_dev.sp`` at tt and ss; the locked mux bench over seeds is not built.
     - partly run
   * - 8
     - Hold ran under the LOCKED rules, so droop past the sampler window (lead and lag) restarted the sequence from RESET.
     - medium
     - A HOLD state flags lol but never restarts, and leaving it returns to TRACK (revised by case 4 of the second review).
     - Logic bench is not built.
     - not built
   * - 9
     - Switching bypass at a fixed delay after the selected phase fell left a runt for sel = 11 to 14.
     - medium
     - A glitch-free clock switch stops the old source low before enabling the new one on its falling edge.
     - ``benches/mux_dev.sp`` toggles bypass; every code is not yet covered.
     - partly run
   * - 10
     - About 1500 transistors for 600 ns took 30 minutes a corner, and CI would take 90 to 150 minutes.
     - medium
     - The loop run is 300 ns; dummy taps load with MOS caps; the core-minutes of each bench are recorded in the README.
     - README run table: 2914 flattened transistors and 43 minutes a corner, past the 30 minutes allowed, so the two-run scheme stays open.
     - open
   * - 11
     - A swap of the band bits cannot fail ``band_overlap``, so that planned fault would fail CI.
     - medium
     - The planted line fault is a band load width typed a tenth of its value.
     - ``tests/faults/band_load_tenth.patch`` in the faults check; range_low reads 549 MHz at ff with it.
     - met
   * - 12
     - Arming on a falling edge of phase 0 pairs edges only for D between T/2 and 3T/2, and the hand-over can land at 1.52 T.
     - medium
     - The PFD is armed on a rising edge of phase 16, which pairs edges for any D below 2 T.
     - ``benches/pfd_fld.sp``; the loop started near 1.5 T at ss is not built.
     - partly run
   * - 13
     - A binary band search on lead and lag reads a line shorter than T/2 as slow because the samplers alias.
     - medium
     - The search walks the bands in order and reads ``slow`` at the preset (direction revised by case 2 of the second review).
     - Logic bench from reset at 300, 400 and 500 MHz is not built.
     - not built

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
     - Logic bench from power-up and after bypass, not built.
     - not built
   * - 2
     - Above about 2.4 T ``slow`` reads 0 again, so a search from the slowest band can keep a band whose line is 2.6 T at the preset and lock on 3 T.
     - high
     - The band search starts from the fastest band and keeps the last band in which ``slow`` reads 0 at the preset. The loop bench does not run the search: it picks its start band from measured delays.
     - A development run of fld alone at tt shows the case: slow reads 0 at D = 2.6 T and 1 at 2.2 T and 1.5 T. The logic bench at 500 MHz and ss is not built.
     - not built
   * - 3
     - With the logic at clk_ref / 4, ``slow`` can repeat 1, 1, 0, 0 once per logic cycle while ACQ pumps both ways at the threshold, and the synchroniser never sees it change.
     - high
     - ACQ pumps up only while ``slow`` is 1 and never down, and ends when ``slow`` reads 0.
     - Logic bench at exactly clk_ref / 4, not built.
     - not built
   * - 4
     - Leaving a long HOLD goes straight to TRACK. With the line drifted past 2 T the PFD pulls to 3 T or never locks.
     - high
     - If lol was flagged during HOLD, clearing hold restarts from BAND.
     - Logic bench with a 1.5 ms hold, not built.
     - not built
   * - 5
     - The planned runs add up to 255 core-minutes against the plan's own cap of 200.
     - medium
     - Each bench gets a time cap in ``signoff/whitap.toml`` and its measured core-minutes go into the README run table. The matrix and mux transients are to be cut to the settled cycles they measure.
     - README run table.
     - open
