CI time on a slower machine
===========================

The clean-clone ``.ci/run`` of commit 84537f0 passed both configurations but took 8,159 s, 136 minutes, on an 8-core AMD EPYC (family 23) virtual machine. CI may take 120 minutes on whatever machine runs it, and 90 on 8 cores. Its runs printed 60,041 s of CPU time in all.

Cause
-----

Every run is slower on this machine than on the one where CI took 81 minutes (commit d3ff8d5): a pattern run took 2,571 to 3,507 s against 1,749 to 2,018 s, and an access run 441 to 567 s against 245 to 312 s. The eleven pattern runs hold 32,540 s, 54 % of the CPU time, and since there are more of them than cores, one core runs two of them in turn, 90 to 110 minutes on its own. The mismatch benches follow with 13,761 s (replica_margin and halfselect, 200 runs each), the twenty access runs with 10,112 s.

signoff starts the runs in the order of the rows that use them. In the run of 84537f0, reset_write, skew and skew_low came last and started at 7,411 s, behind the 200 replica_margin runs, so five cores stood idle for the last 480 s.

Where the time goes
-------------------

These runs used copies of access_fast at tt, 0 C (signoff sim on the netlists of commit 84537f0, outside CI).

- ``rusage all`` after ``run`` split the deck into 74 s of operating point and 208 s of transient, of which 163 s are device evaluation (5,264 iterations over 1,381 time points).
- A profile of 30 s of the transient (perf) put 49 % of the samples in the PSP model's evaluation and another 15 % in the maths library's pow, log and exp. Every device is evaluated at every iteration, and ``.option bypass=1`` changed neither the iterations nor the figures.
- An operating-point iteration costs 0.27 s, nine times a transient one. A copy with the d_cosim devices replaced by sources at their outputs took the same 263 iterations and 76 s, so the sequencer is not the cause.
- Eight copies of one replica_margin run side by side took 30 to 38 s each, four took 27 s, and one alone 25 s. The whole-macro runs slow down more when they share the machine (441 to 567 s in CI against 293 s for access_fast alone).

Changes
-------

Commit 82949cb finds the operating point of every whole-macro deck except standby by a transient from the preload, ``optran 0 0 0 20p 2n 0`` before ``run`` (no direct Newton step, no gmin or source stepping, 20 ps steps for 2 ns). Runs of the access deck's operating point alone at tt, 0 C, five side by side, left every one of the 14,928 node voltages within 10 uV of the gmin-stepped solution with 1, 2 and 4 ns of transient, and took 21, 25 and 32 s of analysis against 72 s. The 2 ns transient leaves room for the slower corners. The standby deck keeps its true operating point, as design review R17 asks.

The same commit moves the robustness rows (reset_during_write, control_skew, control_skew_low) ahead of the mismatch rows in signoff/sram64x4.toml, so that the runs that start last are the short replica_margin ones.

The pairs below compare the CI run of 84537f0 with signoff sim runs of 82949cb at the corners where the rows bind, ten runs side by side on the eight cores. The CPU times of the two columns were taken under different loads (eight runs, most of them pattern runs, in CI).

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figures, 84537f0
     - Figures, 82949cb
     - CPU time
   * - access_fast, ss_cold, 0 C
     - t_access 3.60983 ns, replica_ratio 1.79138, write_ratio 3.35431
     - 3.60619 ns (-0.10 %), 1.78596 (-0.30 %), 3.35431
     - 539 s, 264 s
   * - access_fast, ss_cold, 85 C
     - 3.74529 ns, 1.97878, 3.34387
     - the same
     - 497 s, 288 s
   * - access_low, ss_cold, 0 C
     - 9.3071 ns, 2.08267, 4.15999
     - 9.3071 ns, 2.08267, 4.16007 (+0.002 %)
     - 485 s, 286 s
   * - access_low, ss_cold, 85 C
     - 8.9967 ns, 2.57484, 4.35925
     - the same
     - 473 s, 324 s
   * - energy, tt
     - e_read 2.4077 pJ, e_write 2.81564 pJ
     - 2.4077 pJ, 2.81534 pJ (-0.01 %)
     - 417 s, 198 s
   * - reset_write, tt
     - 0 failures
     - 0 failures
     - 411 s, 245 s
   * - skew, ss_cold
     - 0 failures, skew 0.49398 ns
     - the same
     - 394 s, 296 s
   * - skew_low, ss_cold
     - 0 failures, skew 0.9328 ns
     - the same
     - 479 s, 287 s
   * - model, tt (macro access runs)
     - fast 2.3756 ns, low 5.7513 ns, agreement 0.024 % and 0.064 %
     - 2.3766 ns (+0.04 %), 5.7513 ns, 0.069 % and 0.064 %
     - 442 and 413 s, 261 and 311 s

Two more runs of the access_low deck's operating point alone, at ss_cold, 0 C, 0.85 V and at ff_hot, 85 C, 0.95 V (the decks of the CI run of 82949cb, four runs side by side), left every node within 8 uV of the gmin-stepped solution, with 28 and 26 s of analysis against 79 and 69 s. signoff notes each bench whose operating point came from a transient ("a node may float or be unsettled"), and these comparisons are the answer to that note for the access decks. The pattern decks also check every cell against the preload before their first access, and the pattern, reset_write and skew decks check every cell at the end.

Result
------

The clean-clone ``.ci/run`` of commit 82949cb, on the same machine with an empty HOME, took 5,948 s, 99 minutes, and its runs printed 44,807 s of CPU time, 25 % less than for 84537f0. Both configurations ended SIGNOFF PASS, and the four planted faults were caught. A pattern run took 1,862 to 2,468 s and an access run 266 to 334 s. The eleven pattern runs had ended at 4,121 s of the sign-off's 5,682 s, and the 200 replica_margin runs were the last to start, from 4,544 s.

Against the CI run of 84537f0, every row's figure in report.json was equal except three. replica_margin_fast (access_fast at ss_cold, 0 C) moved from 1.79138 to 1.78596 (-0.30 %), write_time_margin_low from 4.15999 to 4.16007, and model_agreement from 0.064 to 0.069 %, because the fast range's macro access went from 2.3756 to 2.3766 ns. Over all twenty access runs, the two reads' t_access moved by -0.10 to +0.21 % (the larger at access_low, fs_hot, 0 C, where the row does not bind), replica_ratio by -0.30 to +0.53 % (access_low at tt, 0 C, 2.67912 to 2.69329, against a limit of 1.2) and write_ratio by at most 0.005 %. All eleven pattern runs gave 0 failures again, with their slowest reads within 0.17 % (pattern_fast at tt, 2.3792 to 2.3833 ns).

The run is over the 90 minutes set for 8 cores, so ci_wall_time stays in signoff/pending. Of the CPU time, the pattern runs now hold 23,949 s (53 %), the mismatch runs 12,050 s (replica_margin 6,614 s, halfselect 5,436 s) and the access runs 5,934 s.

Not taken
---------

- An xtrtol of 3 saved 13 to 17 % of an access run but moved t_access by 1.0 to 1.6 % (design review R17).
- ``uic`` with every cell's internal nodes preloaded stopped at the first time point with a timestep too small, after a singular matrix at an internal node of an array device, also with ``rshunt=1e12``.

The run counts are set by the locked rows: eleven pattern runs, twenty access runs and forty mismatch samples at each of five corners. With the device evaluation fixed by the kit's model and the time points by trtol 1, the operating point and the order of the runs were the parts of the CPU time left to cut without moving a figure.
