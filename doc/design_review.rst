Design review
=============

The plan was reviewed by reading before any circuit existed, and again later by a second reading. This table keeps each finding with its failing case, its severity, the fix as built and the run that covers it. No limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - SAE, the word-line end and PRE_N left the sequencer together. At ff 1.32 V the precharge lifts a discharged RBL past the sense threshold in about 100 ps, so reads of 0 returned 1.
     - High
     - STOP from the replica timer ends WL and RWL in the row decoder and starts a self-timed SAE pulse in the timer. PCH, and with it PRE_N, follows the fall of SAE by three gates. DONE rises only after the replica bitline is restored, and the sequencer is on no path inside the access.
     - access_fast and access_low check Q at the end of each read cycle, after the precharge, and fail when it changed. pattern_fast and pattern_low.
   * - R2
     - After a write 0 the RBL stayed low, so a following write 1 raised WLB on a low RBL and a column-half-selected cell with QB = 1 lost QB. A read right after a write started on an unprecharged RBL.
     - High
     - write_driver drives the RBL first, raises WLA or WLB after it, keeps them up until RWL has been seen high and then low, and releases the RBL drive last. The row decoder's enable rises later than WLA and WLB. The precharge restores every RBL before DONE.
     - halfselect (a write 0, then a write 1, on one column). access benches (a read of the other row at the same column select right after a write that drove two of its RBLs low).
   * - R3
     - Plain replica cells power up at random and share the row VVSS, so DONE could fail to come.
     - High
     - bitcell_replica is strapped (Q at VSS, QB at VDDA, MR2 to VSS). Two of the sixteen replica cells have MR2 on RWL, the rest on VSS.
     - replica_ratio in the access benches. LVS of the drawn array is still to come.
   * - R4
     - A checkerboard alone makes every word of rows 0 and 15 all-zero or all-one, so swapped data bits or column selects go unseen.
     - Medium
     - The pattern writes 0011, 0101, 1100 and 1010 at column selects 0 to 3 of rows 0 and 15, reads them all back after both rows are written, then does the same with the inverse words.
     - pattern benches, and tests/test_benches.py for the plan of the pattern.
   * - R5
     - About 1,400 runs, 38 of them on the whole macro, do not fit the 30-minute aim.
     - Medium
     - Whole-macro decks use gear, reltol 1e-3, KLU and a TMAX of 300 ps (no shorter than the d_cosim delay), save only what they measure and print cpu_s. The pattern benches allow 60 minutes.
     - cpu_s of every whole-macro bench and the wall time of each CI run, both in the README. The CI run of commit 1b757a4 took 68 minutes on 8 cores, with 30 to 33 CPU minutes for each pattern run.
   * - R6
     - Kind models runs no DRC or LVS, so a fault in the drawn array would go unseen.
     - High
     - Not built yet. The drawn array gets a configuration of kind analog with a row of its own.
     - Listed in signoff/pending (sram_array_layout).
   * - R7
     - Inverting the replica delay setting moves the model and the transistors alike, so model_agreement cannot catch it.
     - Medium
     - ``make check-model`` characterises the model's stages again at tt, 27 C in both ranges, on the same stage benches and netlists as ``make model-table``, and fails when any stage of the committed table differs by more than 2 % (doc/model_table.rst). ``make test`` runs it.
     - The [[fault]] replica_delay_inverted, whose patch swaps MODE_N and MODE_LOW in the timer's STOP gate, with ``command = "make check-model"``. On a patched copy check-model failed with the replica stage 81.5 % long in the fast range and 41.2 % short in the low range.
   * - R8
     - Counting every device with a supply across it in standby gave 750 nA against 500 nA.
     - High
     - VDDA feeds only what holds the array. The sixteen VVSS pull-downs share a footer that is off in standby. In this kit a longer NMOS leaks more (reverse short-channel effect), so MAL, MAR and the pull-downs stay at 0.13 um and only the cell pull-ups are lengthened to 0.3 um. The write driver's RBL drive is a stack.
     - standby at ff_hot, which also prints the whole macro's current.
   * - R9
     - The fast-range stages summed to 2.8 ns, over the 2.5 ns stretch row, and DONE crossed d_cosim twice in the access.
     - Medium
     - Local STOP and SAE as in R1. The launch delay comes from the kit's slow Liberty (fast range) and an ngspice run of the kit's cells at 0.85 V (low range).
     - access_fast and access_low. In the CI run of commit 1b757a4 on the schematic, the worst read access was 3.20 ns in the fast range (ss_cold, 85 C) and 8.02 ns in the low range (ss_cold, 0 C). The fast range misses the 2.5 ns stretch row at the slow corners.
   * - R10
     - With MP1 gated by WLB the write becomes a ratioed fight and the write margin stays near 0.3 V, so that fault might not fail.
     - Low
     - The planted fault swaps the gates of MAL and MAR. The WLA ramp then writes nothing, and wm_mv goes to zero or below (minus the surviving lobe of the write-bias butterfly), which fails write_margin at every corner.
     - The [[fault]] mal_mar_swapped on spec:write_margin.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - S1
     - replica_ratio and write_ratio are printed but held to no limit, and only nominal devices are simulated. A 3-sigma slow read stack, or an all-zero row lifting VVSS, can outlast a STOP that has 20 % margin nominally.
     - High
     - The project's own rows hold both ratios to at least 1.2 in the access benches at every corner and at 0 and 85 C. The fast-range delay is set for about twice the nominal cell delay at ss 1.08 V, because a 40-sample run of one read stack gave mean plus 3 sigma at 1.27 times the mean at ss_cold. A signoff sim run of both access benches at every corner gave replica_ratio from 1.99 (ss_cold, 0 C, fast range) to 3.91, and write_ratio from 6.9 to 10.6, on nominal devices. bench/replica_margin.sp adds mismatch: one real column beside the replica column, with the far row's VVSS loaded by 16 reading cells, 40 samples at every corner (doc/notes/replica_margin_bench.rst). On the drawn array's loads the lowest mean minus 3 sigma first came to 1.20 and then, after the output-latch change redrew the samples, 1.19 (replica_ratio_low, ss_cold). The timer's low-range delay now holds one longer-channel stage, and the CI run of commit d3ff8d5 gave 1.25 (fast) and 1.27 (low) at ss_cold as the lowest.
     - Project rows replica_margin_*, write_time_margin_* (nominal, whole macro) and replica_ratio_mismatch_*, write_ratio_mismatch_* (40 samples).
   * - S2
     - The rows on the extracted array run on the schematic array, because nothing puts the extraction into sram_core.
     - High
     - signoff/sram64x4.toml gives sram_array its layout, so every whole-macro bench simulates the array as Magic extracts it (capacitance only) with the schematic periphery, and sram_core.sp no longer carries the estimated array wires. scripts/gen_array.py flattens the schematic array so that its inner nets have the extracted names (xr0c0_q), and a preload or probe that misses a net is an ngspice error that voids the run.
     - Every whole-macro row in CI. doc/notes/drawn_array_energy_access.rst gives the first runs on the drawn array and the repairs they needed.
   * - S3
     - An asynchronous reset in the middle of a write cleared the address with GO, so another row's WL could pulse while WLA was still high, and the precharge could return while WLA was high.
     - High
     - The sequencer drops GO at once but clears RA, COL, DIN, WRITE and MODE_LOW only at the second CLK edge of the reset. The replica timer holds PRE_N high for two slow stages after GO falls, so WLA and WLB are low before the precharge returns.
     - reset_write at tt: RST_N falls so that GO drops at the core while the word line is high, and the bench checks that no unaddressed cell changes, that the word is old or new whole and that the read after the reset returns it (row reset_during_write).
   * - S4
     - Substrate ties only along the array edges leave the middle of a 60 um array about 30 um from a tie, beyond the 20 um latch-up rule.
     - Medium
     - Every row of the drawn array, replica column included, carries a substrate tie strip under VSS and a well tie strip under VDDA. layout/measure_rules.py measures the farthest N+ point from a substrate tie and fails above 20 um.
     - signoff's DRC on the array, and ``make rules`` in ``make test``, which printed 0.85 um.

Review of the whole macro at typical
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R11
     - DONE fell with GO while the timer's SAE and precharge chains were still resetting, so an edge just after DONE fell got DONE back within four gates. An edge while GO was high reloaded the controls under the running access.
     - High
     - DONE is PCH_D with the replica detector and RWL at rest, and PCH_D is the last chain to reset, so DONE stays high until the timer is at rest. The sequencer takes an edge only while GO and DONE are both low and ignores a busy edge whole (doc/notes/done_before_rest.rst). Since R22, GO's fall resets every chain at once and DONE falls two gates after GO, so the timer is at rest when DONE falls.
     - pattern and access benches at every corner in CI, at the published periods. ``make cycle`` bisected the period on the extracted array at ss_cold, with the routed sequencer's launch, to 9.00 ns (fast range) and 20.0 ns (low range), each confirmed at ff_hot (commit d6d8726), and the benches run at the published 10 ns and 22 ns (doc/timing.rst, doc/notes/routed_launch_cycle.rst). sequencer_bench on the model sends edges while busy in both ranges and checks that each is ignored whole.
   * - R12
     - With WRITE 0.1 to 0.15 ns behind GO the read path opened and the write was lost. RA 0.2 ns late pulsed the old row's word line.
     - Medium
     - go_delay holds the rise of GO at the core by two long-channel stages and an AND gate, so RA, COL, DIN and WRITE settle first. The fall is not delayed, so a reset or DONE ends the access at once.
     - skew at ss_cold, with RA, COL, DIN and WRITE behind GO through kit delay gates (rows control_skew and control_skew_applied). The routed sequencer's skew is 0.284 ns with the slow Liberty and 0.119 ns with the fast one (sequencer_flow bench), inside the 0.3 ns that control_skew_applied asks for and the 0.49 ns that the skew run applied in the CI run of commit d3ff8d5. skew_low holds the low range to the routed skew scaled to 0.85 V (R19).
   * - R13
     - The launch delay is one constant a range, taken at the slow corner.
     - Medium
     - The wrapper reads a launch for each corner and range from bench/cosim/launch_table.svh, which ``make launch`` writes. The fast range takes the routed sequencer's CLK-to-GO delay from OpenSTA with the kit's typical, slow and fast Liberty (slow for sf and fs), less the two kit buffers that the deck simulates. The low range takes the same path scaled by the kit cells' measured slow-down at the corner's low supply in ngspice (doc/notes/routed_sequencer.rst). The deck finds its corner from the kit's model parameters. The model reads the same table. A launch under 315 ps is applied as 315 ps, because the d_cosim delay may not be shorter than the bench's time step, so the fast-range launch at ff_hot stays pessimistic by 73 ps.
     - access benches at every corner; model_agreement, whose model takes the same launch; tests/test_launch.py, tests/test_flow.py and tests/cases/launch_seq.sp.
   * - R14
     - Read energy has 10% margin on estimated wiring.
     - Medium
     - The drawn cell came out at 7.65 by 3.45 um, against the planned 3.4 by 2.0 um, and the first run on the extracted array gave 2.71 pJ and 4.02 ns at ss_cold, 85 C. The replica column moved beside the row decoder, so RWL and STOP stay short, and the decoder's shared enable and footer were trimmed (doc/notes/drawn_array_energy_access.rst). The RBL swing was not cut, because the mismatch rows need replica_ratio near 2. That left 3.75 ns at ss_cold, 85 C, 0.25 ns under the limit against the 0.3 ns kept for the routed launch. The output latch then became a NAND set/reset pair with a two- and three-stage path from SAE to Q, the SAE driver grew, and the write driver's word-line gate OK now rises only in a write, which paid for the latch's energy (doc/notes/output_latch_access.rst). The cell itself was not shrunk.
     - energy and access benches on the extracted array (README results).
   * - R15
     - Simulation cost left no room for the rest of the specification.
     - High
     - The whole-macro decks integrate with the trapezoidal rule (doc/notes/trapezoidal_integration.rst). Every bench prints cpu_s. The access, energy, reset and skew runs hold only their accesses after the two reset edges and the two edges of the reset pipe.
     - cpu_s of every bench and the CI wall time in the README.
   * - R16
     - Access was timed from the start of the CLK source's ramp.
     - Low
     - The access and pattern benches time each read from CLK at the macro pin crossing half the supply. The model's read access runs from CLK at the pin too: launch, the pin and GO buffers (measured from the CLK pin in bench/model/buffers.sp), decoder, replica, sense and output to Q at half the supply.
     - access and pattern benches, the measurement tests in tests/test_benches.py, and the model bench, which compares both sides by that definition (model_agreement).

Review of the drawn array
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R17
     - CI took 81 to 83 minutes of its 120 before the model and the flow. The operating point of a whole-macro deck fails its direct Newton step and goes on to gmin stepping.
     - High
     - Every whole-macro deck except standby finds its operating point by a 2 ns transient from its preload (``optran 0 0 0 20p 2n 0`` before ``run``, commit 82949cb), which left every node within 10 uV of the gmin-stepped solution at tt, ss_cold and ff_hot at a third of its CPU time. Against the CI run of 84537f0, the CI run of 82949cb gave the same figures at the corners where the rows bind, except replica_margin_fast (1.79138 to 1.78596, -0.30 %), write_time_margin_low (4.15999 to 4.16007) and the model's fast-range macro access (2.3756 to 2.3766 ns), and every access figure elsewhere within 0.53 % (doc/notes/ci_time.rst). Before that, every whole-macro deck set ``noopiter`` and went straight to gmin stepping. A signoff sim pair of each deck with and without it, side by side, gave the same figures to five digits: access_fast at tt, 0 and 85 C (t_access 2.2256 to 2.4411 ns, ratios equal), energy at tt (2.4074 pJ) and standby at ff_hot (299.98 nA and 1,331.8 nA), with 8 %, 2.5 % and 5 % less CPU. The standby deck keeps a true operating point. An xtrtol of 3 was measured against trtol 1 on access_fast at tt, 0 and 85 C (signoff sim of a copy of the deck with ``set xtrtol=3`` before ``run``, against the same deck at 1.2 V from ``make plots``, commit b992024): it saved 13 to 17 % of the CPU but moved t_access by +1.0 to +1.6 %, replica_ratio by +0.7 to +3.3 % and write_ratio by +3.6 to +4.5 %, over the 0.5 % allowed, so no deck that times the macro takes it. The pattern decks, whose rows count failures and hold no timing, run at an xtrtol of 3 in the fast range (commit bf04118: 30 % less CPU at tt, 0 failures, the slowest read 1.5 % later) and 2 in the low range (commit b0b7686), because 3 stopped the low range's tt run in CI with a timestep too small. The half-select bench keeps only the write-driver slices of its data bit (bf04118), a third less CPU with 0 flips in all 200 runs. ``.ci/run`` prints the sum of every run's cpu_s after the wall time. The clean-clone CI run of commit 84537f0 passed but took 136 minutes (60,041 s of CPU) on a machine that runs each deck 1.4 to 1.8 times as long. On the same machine, with the transient operating point and the robustness rows started ahead of the mismatch runs, the CI run of commit 82949cb passed in 99 minutes (44,807 s of CPU). The clean-clone CI run of commit b0b7686 passed in 52 minutes (22,884 s of CPU) on an 8-core AMD EPYC (family 25) machine, with every row figure unchanged; the same savings taken off the run of 82949cb give about 85 minutes on the slower machine, an estimate (doc/notes/ci_time.rst). ``uic`` does not start.
     - CI wall time and CPU total in the README.
   * - R18
     - An edge inside DONE's fall can be taken by some registers and not others.
     - Medium
     - The datasheet gives the window after DONE's fall for each corner and range: from the routed sequencer's DONE paths with a 5 % derate in the fast range, and scaled by the kit cells' measured slow-down with 25 % margin in the low range (bench/cosim/launch_table.svh). The model flags an edge with EN high inside the window, makes Q unknown, and, when either access is a write, every word at a bitwise mix of the two rows and either column select.
     - sequencer_bench sends five edges inside the window in each range (at the fall and after it, with and without a write on either side), expects the flag and poisons its reference memory the same way.
   * - R19
     - go_delay was sized for 1.08 V only, and the sequencer's cells slow more at 0.85 V than its long-channel stages.
     - Medium
     - A low-range skew run (skew_low) delays RA, COL, DIN and WRITE through kit delay gates at ss_cold and 0.85 V. It applied 0.935 ns with 0 failures (signoff sim, commit edeed7d), above the routed slow-corner skew scaled to 0.85 V (0.284 ns times 2.336, 0.665 ns). go_delay was left as it is, so the fast-range skew run keeps its margin too.
     - Rows control_skew_low and control_skew_low_applied (at least 0.8 ns, the scaled skew with 20 % margin); control_skew_applied is unchanged.
   * - R20
     - In a write of 0 by WLA the precharge can return while WLA is still high at the far row.
     - Low
     - The write ends by logic. The write driver drives a dummy WLA line of its own (wd_dummy), the same NAND3 and driver as a column's WLA with ARM and data held high, loaded with the gates of 16 cells and the drawn wire of the heavier column line. A skewed inverter at its far end reports WRITE_END once the line is near VSS, and the timer's precharge gate returns the precharge only when WRITE_END is high, in an access (PCH) or after a reset (GO low). In the access benches the precharge turns on at least 0.183 ns (fast range, ff_hot, 0 C) and 0.362 ns (low range, ff_hot, 85 C) after the last written column line falls below a tenth of the supply, and 0.47 and 0.99 ns after it at ss_cold, 85 C (CI run of commit 2c3cd16). The half-select bench now takes STOP and PRE_N from the replica timer with read_column's precharge device (doc/notes/halfselect_data_timing.rst).
     - Rows write_end_margin_fast and write_end_margin_low (at least 0 ns, every corner, 0 and 85 C); halfselect_flips with the timer's PRE_N.
   * - R21
     - The cell was 7.65 by 3.45 um because each device was its own generator cell, and every read swings all 16 RBLs to 0 V.
     - Medium
     - The cell is redrawn from the same generators with shared diffusion: X, VL and VR carry no contact, MNL and MAL share the Q contact, MAR and MNR share QB, and MP1 and MP3 share VDDA. The generator contacts both ends of every device, so the script erases the shared end and paints the node. The cell is 3.305 by 3.39 um (11.20 um2, against 26.4 um2), and the array with its replica column 56.2 by 54.2 um (3,047 um2 of grid, 11.9 um2 a bit). WLB and RBL run on Metal4, because on Metal2 beside WLA they coupled 13 fF into it (doc/notes/array_column_coupling.rst). Extracted wire of the array as signed off (signoff/sram_array.toml, commit 3bf512a): WL0 20.75 fF, RBL0 11.34 fF, WLA0 18.70 fF, WLB0 17.80 fF, VVSS15 10.54 fF, RWL 8.62 fF and RBL_REP 10.97 fF. The replica's VDDA strap sits 0.44 um clear of RBL_REP, so the replica line is 3 % under a real RBL. WL0 and RBL0 stay above the 12 fF and 8 fF aimed at, because WL still needs a Metal2 line in every cell to join the gates of MR2 and MP2, and RBL a via stack at every MR1 drain.
     - signoff/sram_array.toml (DRC, LVS, array_hold and the contact fault); every whole-macro row on the new extraction.
   * - R22
     - The published minimum period did not clear DONE's window after the write at ss_cold, 85 C (fast range) and 0 C (low range).
     - High
     - GO's fall resets every slow stage of the SAE and restore chains at once (rt_slow_set and rt_slow_clear), and DONE is one NAND4 of the restore flag, the detector, RWL and GO, so it falls two gates after GO. The SAE pulse and the RBL restore keep their widths. A write skips the low range's extra replica delay, which only the read current needs. The restore flag starts from the precharge's return within the access, not from PRE_ON, which passed a false DONE at the start of every low-range access in the first cut (doc/notes/done_false_start.rst). The write's DONE now falls 7.73 ns (fast range, 85 C) and 17.10 ns (low range, 0 C) after CLK at ss_cold, against 9.00 and 19.76 ns before, which leaves ready margins of 1.253 ns at 10 ns and 2.931 ns at 23 ns (CI run of commit 2c3cd16). ``make cycle`` now also fails a period whose next edge falls in the window. The fast range keeps 10 ns. The low range is published at 23 ns, because 22 ns left 1.93 ns of the 2.2 ns asked at ss_cold, 0 C (doc/notes/low_range_period.rst).
     - Rows ready_margin_fast and ready_margin_low (a tenth of the published period, every corner, 0 and 85 C); model_sweep_flags and model_sweep_read_errors (the model's access harness at every entry of its timing table at the published periods).
