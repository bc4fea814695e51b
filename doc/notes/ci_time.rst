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

The run was still over the 90 minutes set for 8 cores, and the CI run at the landing of 82949cb took 6,113 s, 102 minutes. Of the CPU time, the pattern runs held 23,949 s (53 %), the mismatch runs 12,050 s (replica_margin 6,614 s, halfselect 5,436 s) and the access runs 5,934 s.

Pattern tolerance and the half-select bench
-------------------------------------------

The accesses themselves hold the cost. Newton iteration counts at stops in a copy of access_fast at tt, 0 C (``rusage`` after each stop, on the netlists of commit 995572d) gave 445 iterations for the 2 ns transient operating point, 962 for the 45 ns before the first access (about 70 for each CLK edge and 2 to 3 for each 300 ps step in between) and about 1,400 for each access, over some 340 time points of which a quarter were rejected. A pattern run makes 32 accesses, so nearly all of its time is in them, and only the time-step control makes them cheaper.

ngspice lowers its time-step tolerance, trtol, from 7 to 1 for a deck with XSPICE devices. An xtrtol of 3 moves the timing figures by 1 to 4.5 % (design review R17), but the rows of the pattern decks count failures and hold no timing. Commit bf04118 therefore set ``set xtrtol=3`` in pattern_fast and pattern_low and in no other deck (pattern_xtrtol of RANGES in scripts/gen_benches.py). A signoff sim pair of pattern_fast at tt, the deck of commit 995572d and a copy with the line, four runs sharing the machine, took 1,374 and 966 s of CPU (-30 %). Both gave 0 failures, and the slowest read moved from 2.3833 to 2.4196 ns (+1.5 %). Every deck that holds a timing figure keeps trtol 1: access_fast and access_low, energy, standby, reset_write (whose reset edge is placed inside the word-line pulse), skew and skew_low (which hold the skew they apply) and the model's access runs.

In the clean-clone CI run of bf04118, pattern_low at tt stopped at 438.6 ns with "Timestep too small", the trouble on an internal node of the kit buffer that the bench puts after the sequencer's COL3 bridge, so function_low had no value there and the sign-off failed. The other ten pattern runs gave 0 failures. The same deck had passed at tt with a tolerance of 1. The cause inside ngspice was not traced, so a pattern deck above 1 can stop where the deck at 1 runs through, and the sign-off then fails for want of a value rather than passing. Commit b0b7686 keeps 3 in the fast range, where all five runs passed, and sets 2 in the low range. signoff sim of pattern_low at all six of its conditions with 2, six runs side by side, gave 0 failures in each and took 1,147 to 1,318 s of CPU (1,558 s at tt with 1, four runs side by side). Their slowest reads were 5.8661 ns at tt, 9.3829 ns at ss_cold and 11.4621 ns at 0.80 V.

The half-select bench held the whole write driver, although the twelve columns of data bits 0, 2 and 3 drive no cell in it. Commit bf04118 also keeps only write_control, the four column selects, the data slice of bit 1 and the four columns of bit 1, wired as in write_driver, and puts the gates of the twelve columns left out on the select lines and OK as capacitors (1.5 fF per um of gate width, as in the mismatch bench). That takes the bench from about 1,100 devices to about 750. signoff sim of all five corners, 40 samples each, before (commit 995572d) and after, one after the other on the same machine:

.. list-table::
   :header-rows: 1

   * - Corner, 0.85 V
     - min_margin_mv before
     - min_margin_mv after
     - CPU of one run, before and after
   * - tt
     - 787.81 to 796.00
     - 790.46 to 798.03
     - 12.9 to 20.7 s, 8.8 to 11.8 s
   * - ss_cold
     - 800.53 to 808.37
     - 801.34 to 808.68
     - 12.3 to 15.5 s, 8.3 to 12.1 s
   * - ff_hot
     - 771.76 to 782.15
     - 775.92 to 785.55
     - 12.5 to 15.3 s, 9.4 to 13.2 s
   * - sf_cold
     - 799.07 to 807.85
     - 802.17 to 809.45
     - 13.3 to 16.0 s, 8.7 to 11.7 s
   * - fs_hot
     - 770.36 to 782.88
     - 775.02 to 783.96
     - 12.8 to 15.6 s, 8.4 to 10.5 s

Every one of the 400 runs gave 0 flips, the row's figure. The smallest margin of each corner rose by 0.8 to 4.7 mV (under 0.6 %). The cause was not traced; the twelve columns' gates now load their lines as fixed capacitors.

Result of the second change
---------------------------

The clean-clone ``.ci/run`` of commit b0b7686, with an empty HOME, on an 8-core AMD EPYC (family 25) virtual machine, took 3,112 s, 52 minutes, and its runs printed 22,884 s of CPU time. Both configurations ended SIGNOFF PASS, and the four planted faults were caught. Every row figure in report.json equalled that of the CI run of bf04118, which missed only function_low, and the figures given above for the run of 82949cb. The eleven pattern runs gave 0 failures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time in all
     - One run
   * - pattern_fast (xtrtol 3)
     - 5
     - 5,101 s
     - 986 to 1,039 s
   * - pattern_low (xtrtol 2)
     - 6
     - 7,299 s
     - 1,080 to 1,318 s
   * - replica_margin
     - 200
     - 3,386 s
     - 14.6 to 22.9 s
   * - access_fast, access_low
     - 20
     - 3,627 s
     - 166 to 198 s
   * - halfselect
     - 200
     - 1,892 s
     - 8.4 to 13.9 s
   * - model, energy, standby, reset_write, skew, skew_low
     - 6
     - 1,300 s
     - 113 to 469 s
   * - snm, wm
     - 800
     - 250 s
     - 0.2 to 0.5 s

The slowest pattern reads were 2.4196 ns (pattern_fast at tt) and 5.8661 ns (pattern_low at tt), against 2.3833 and 5.7747 ns at a tolerance of 1.

The machine of the earlier runs was not available for this one. There, the CI run of 82949cb spent 23,949 s on the pattern runs and 5,436 s on halfselect. Taking the savings measured above on the family 25 machine (30 % for pattern_fast, about 15 % for pattern_low, 32 % for halfselect) off those figures leaves about 38,000 s of CPU, and with the sign-off as busy as before, about 85 minutes of wall time there. That is an estimate, not a run.

Not taken
---------

- An xtrtol of 3 in the decks that time the macro: it saved 13 to 17 % of an access run but moved t_access by 1.0 to 1.6 % (design review R17).
- ``uic`` with every cell's internal nodes preloaded stopped at the first time point with a timestep too small, after a singular matrix at an internal node of an array device, also with ``rshunt=1e12``.
- The transient operating point in the half-select bench: eight samples at tt took 15.1 to 18.2 s against about 14 s, and their margins moved by up to 6 mV.
- Trapezoidal integration in the half-select bench: eight samples at tt took 11 % less CPU, but their margins fell by 6 to 14 mV.
- Transparent huge pages for ngspice's heap (``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``): access_fast at tt with and without them, side by side, took 156.4 and 157.1 s of analysis.
- PSP 103 compiled again from the kit's Verilog-A for a newer instruction set: 8 % faster on a chain of 1,000 devices, but it is not the kit's compiled model and would not run on every machine.
- The kit's sg13_lv subcircuits copy their model cards into every instance, because the cards depend on w, l and ng. One shared card for a chain of 1,000 devices of one size used 85 MB against 150 MB and took 6 % less time, but it would replace the kit's device.

The measurements of the second change ran on an 8-core AMD EPYC (family 25) virtual machine, on which eight copies of access_fast at tt side by side took 166 to 172 s of analysis each, against 157 s for two. The runs hardly slow each other there. A pattern run at tt took 1,374 s there against 1,956 s in the CI run of 82949cb above.

The run counts are set by the locked rows: eleven pattern runs, twenty access runs and forty mismatch samples at each of five corners. With the device evaluation fixed by the kit's model and the decks that time the macro held at trtol 1, the operating point, the order of the runs, the pattern decks' tolerance and the bench's own periphery were the parts of the CPU time left to cut.

On a slower machine
-------------------

The clean-clone CI run of commit 2c3cd16 (the redrawn cell, the write ended by logic and the timer that resets on GO) passed in 5,936 s, 99 minutes, with 43,695 s of CPU, on an 8-thread Intel Xeon at 2.0 GHz. That is over the 60 minutes that CI must keep, and signoff/pending lists it (ci_wall_time).

The bit-cell decks, which that commit did not change, took 0.34 to 0.85 s (snm) and 0.52 to 1.37 s (wm) a run, against 0.2 to 0.4 s and 0.3 to 0.5 s in the CI run of b0b7686. Side by side on the Xeon, with the same load, the design before and after the change took:

=====================================  ============  ============
Run                                    2dccd2c       2c3cd16
=====================================  ============  ============
access_fast at tt, 0 C                 337.5 s       314.9 s
replica_margin at ss_cold, 2 samples   38.5, 39.4 s  39.1, 39.3 s
=====================================  ============  ============

So the design runs no slower than before, and the Xeon takes 1.7 to 2 times as long as the EPYC for the same deck. On the EPYC the run would be near the 52 minutes of b0b7686, an estimate and not a run.
