Replica margin over mismatch
============================

bench/replica_margin.sp holds the replica and write timing margins over device mismatch. The whole-macro access benches measure the same ratios with nominal devices only, and a whole-macro run is too slow for 40 samples at five corners.

The bench
---------

The deck contains one real column of 16 bit cells beside the replica column of 16 strapped cells, with the blocks that time an access:

======================  ===================================================
Part                    Netlist
======================  ===================================================
GO entry delay          go_delay
Enable, footer, delay   row_control (netlist/row_decoder.sp)
Row 15 and RWL          rd_row, rd_wl
Write-driver slice      write_control, wd_select, wd_data, wd_column
Precharge and sense     rbl_sense
Replica timer           replica_timer
======================  ===================================================

row_control and write_control are the control parts of row_decoder and write_driver, which instance them, so the bench simulates exactly the devices of the macro. The parts of the macro that are left out are replaced by their loads. The 15 other rows load EN with 81 fF of row gates and FOOT with their idle VVSS pull-downs. The 15 other columns of row 15 all read, and one 15-finger read stack on VVSS15 stands for them, so their summed current varies as 15 independent draws would. The slice carries the gate loads of the columns, selects and data bits that are not simulated, and every line carries its wire at 0.2 fF/um.

Each run writes 0 into the far cell (row 15, preloaded with 1), reads it, and writes 1, first in the fast range and then, after a supply step while GO is low, in the low range. The read comes between the writes because only a stored 0 discharges RBL. GO is a fixed pulse that covers DONE at ss_cold, and the deck fails the run when DONE has not risen before GO falls or has not fallen before the next GO rise. It also checks the preload and that the 15 other cells of the column keep their data.

The figures use the definitions of the access benches:

======================  ===================================================
Figure                  Definition
======================  ===================================================
replica_ratio_fast/low  (STOP - WL) / (SO - WL), each at 50 % of the supply
write_ratio_fast/low    (WL fall - WL rise) / (Q = QB - WL rise), the smaller of the two writes
cpu_s                   CPU time of the ngspice run
======================  ===================================================

Each run prints no ratio when any check fails, so a failing sample fails its row.

Integration accuracy
--------------------

The deck integrates with the trapezoidal rule at reltol 1e-3. At the default charge tolerance (chgtol 1e-14 C) the steps run over the small cell and timer nodes, and the ratios read 2 to 14 % high. The deck therefore holds chgtol at 1e-16 C from each GO rise to the fall of WL, and at 1e-14 C in between, with ngspice's ``stop when`` and ``resume``. The step limit is 2 ns, so the time between accesses costs almost nothing. ngspice logs the first pause as "Too many iterations without convergence", and the run goes on.

The windows first opened at the EN rise, later in the access. In 400 sample runs of that version, three (sf_cold samples 12 and 20, fs_hot sample 35) stopped with a timestep too small at node xgo.g1 or xgo.gn, in the long-channel stages of go_delay just after a GO rise. Opening the windows at the GO rise cured all three, at about 15 % more CPU time.

The table compares nominal runs with a reference run of the same circuit and stimulus at reltol 1e-4 and a 5 ps step limit. The bench figures are from the version whose windows opened at the EN rise, at tt from `signoff sim signoff/sram64x4.toml replica_margin --corner tt`. The ss_cold bench run and both reference runs are ngspice runs of a copy of the deck in the run folder that signoff sim writes, with the same header.

=======  ==================  =========  ======  ======
Corner   Figure              Reference  Bench   Change
=======  ==================  =========  ======  ======
tt       replica_ratio_fast  2.0525     2.0619  +0.5 %
tt       replica_ratio_low   2.6563     2.6602  +0.2 %
tt       write_ratio_fast    6.7009     6.7682  +1.0 %
tt       write_ratio_low     8.7980     8.8812  +0.9 %
ss_cold  replica_ratio_fast  1.7484     1.7526  +0.2 %
ss_cold  replica_ratio_low   1.9451     1.9513  +0.3 %
ss_cold  write_ratio_fast    6.4269     6.4753  +0.8 %
ss_cold  write_ratio_low     7.8369     7.8916  +0.7 %
=======  ==================  =========  ======  ======

Opening the windows at the GO rise moved the tt figures by 0.2 % or less (an ngspice run of the same kind).

A run took 7,190 to 7,570 Newton iterations in three ngspice runs of the final deck (sf_cold samples 12 and 20, fs_hot sample 35), and 23 to 35 s of CPU in the sample runs below, against a goal of 10 s. The same deck at chgtol 1e-16 C throughout took 10,800 iterations, and at 1e-14 C throughout 4,800 iterations with the errors above. Each iteration evaluates about 620 PSP devices, and the cost goes with the accesses, not with the idle time.

Results
-------

The figures below are from `signoff sim signoff/sram64x4.toml replica_margin --corner CORNER --samples 40` (-j 1 at tt, ss_cold and sf_cold, -j 2 at fs_hot, -j 3 at ff_hot), on the schematic netlists, with each corner at its own temperature (tt and ss_cold ran without --samples, which gives the rows' 40 samples). Sigma is the sample standard deviation, as signoff computes it. Every row holds at every corner listed.

=======  ==================  ====  =====  =====  ==============  ======
Corner   Figure              Runs  Mean   Sigma  Mean - 3 sigma  Lowest
=======  ==================  ====  =====  =====  ==============  ======
tt       replica_ratio_fast  40    2.104  0.085  1.850           1.961
tt       replica_ratio_low   40    2.732  0.158  2.258           2.439
tt       write_ratio_fast    40    6.757  0.197  6.165           6.337
tt       write_ratio_low     40    8.857  0.394  7.674           8.045
ss_cold  replica_ratio_fast  40    1.790  0.086  1.534           1.639
ss_cold  replica_ratio_low   40    2.015  0.164  1.521           1.689
ss_cold  write_ratio_fast    40    6.476  0.258  5.701           5.965
ss_cold  write_ratio_low     40    7.856  0.523  6.288           6.741
ff_hot   replica_ratio_fast  40    2.141  0.106  1.823           1.969
ff_hot   replica_ratio_low   40    3.394  0.190  2.824           2.995
ff_hot   write_ratio_fast    40    7.006  0.167  6.503           6.641
ff_hot   write_ratio_low     40    9.872  0.326  8.894           9.152
sf_cold  replica_ratio_fast  40    1.937  0.089  1.669           1.767
sf_cold  replica_ratio_low   40    2.286  0.168  1.782           1.961
sf_cold  write_ratio_fast    40    6.480  0.248  5.736           5.987
sf_cold  write_ratio_low     40    8.134  0.522  6.568           7.098
fs_hot   replica_ratio_fast  40    1.913  0.093  1.633           1.749
fs_hot   replica_ratio_low   40    2.742  0.162  2.255           2.411
fs_hot   write_ratio_fast    40    6.667  0.178  6.133           6.288
fs_hot   write_ratio_low     40    9.023  0.324  8.052           8.289
=======  ==================  ====  =====  =====  ==============  ======

The CPU time of a run (cpu_s) is inflated by the machine's load, which other whole-macro runs shared:

=======  ====  ========  ============
Corner   Runs  Mean (s)  Range (s)
=======  ====  ========  ============
tt       40    27.1      22.8 to 34.4
ss_cold  40    28.4      22.8 to 35.0
ff_hot   40    28.1      21.0 to 36.8
sf_cold  40    25.8      21.4 to 32.9
fs_hot   40    24.4      20.6 to 34.7
=======  ====  ========  ============

On the drawn array
------------------

The results above were taken with the planned array's wire loads (6.4 fF on each column line, 11.6 fF on each row line) and the row decoder before its trim for read energy. From commit 7fee415 the bench carried the first drawn array's extracted line capacitance (WL15 19.4 fF, VVSS15 15.6 fF, WLA 15.1 fF, WLB 16.3 fF, RBL 11.0 fF, RWL 8.6 fF plus 2 fF of periphery, RBL_REP 9.75 fF), the periphery wires of sram_core.sp, and the trimmed decoder (8 um VVSS pull-downs and a 20 um footer, doc/notes/drawn_array_energy_access.rst). The heavier RBL and the weaker footer slow the real cell more than the replica, so every replica_ratio fell. The run was ``signoff sim signoff/sram64x4.toml replica_margin -j 6`` on the netlists of commit 7fee415, 40 samples at each corner at its own temperature:

=======  ==================  =====  =====  ==============
Corner   Figure              Mean   Sigma  Mean - 3 sigma
=======  ==================  =====  =====  ==============
tt       replica_ratio_fast  1.709  0.074  1.488
tt       replica_ratio_low   2.193  0.133  1.794
tt       write_ratio_fast    6.267  0.184  5.714
tt       write_ratio_low     8.165  0.371  7.052
ss_cold  replica_ratio_fast  1.465  0.073  1.245
ss_cold  replica_ratio_low   1.621  0.139  1.202
ss_cold  write_ratio_fast    6.043  0.246  5.304
ss_cold  write_ratio_low     7.274  0.495  5.789
ff_hot   replica_ratio_fast  1.728  0.081  1.484
ff_hot   replica_ratio_low   2.695  0.159  2.217
ff_hot   write_ratio_fast    6.432  0.149  5.985
ff_hot   write_ratio_low     9.039  0.300  8.139
sf_cold  replica_ratio_fast  1.570  0.077  1.339
sf_cold  replica_ratio_low   1.820  0.141  1.396
sf_cold  write_ratio_fast    6.022  0.235  5.316
sf_cold  write_ratio_low     7.479  0.492  6.003
fs_hot   replica_ratio_fast  1.571  0.080  1.331
fs_hot   replica_ratio_low   2.228  0.140  1.807
fs_hot   write_ratio_fast    6.157  0.166  5.658
fs_hot   write_ratio_low     8.307  0.294  7.424
=======  ==================  =====  =====  ==============

Every row holds, but replica_ratio_low at ss_cold holds by 0.002. A run took 21.6 to 44.2 s of CPU. A longer replica delay (longer channels in the timer's delay stages) was tried in a 5-sample run and broke the bench's fixed GO timing in the low range, so it needs the bench's stimulus and the published low-range period to move with it. It was not pursued here; the one longer stage of the next section stays inside the bench's GO pulse (every one of its 40 runs at ss_cold checked DONE).

Read ports of the replica cells, and a longer low-range stage
-------------------------------------------------------------

Seven of the eleven devices of the strapped replica cell connect only to VDDA, VSS and the cell's own VL and VR nodes, so they carry no current into RBL_REP or into the read stack's node X. The bench now places each replica cell as its read port (MR1, MR2 and the two write access devices on X, the subcircuit replica_read in the deck), which leaves out 112 of about 610 devices. An ngspice run of the tt deck before and after gave the same four ratios to five digits, and the CPU time fell by about 16 % (30.4 to 25.6 s on a loaded machine, with 6,740 Newton iterations in both). The bench still takes two to three times the 10 s goal: a looser reltol of 2e-3 cut the iterations by a quarter but moved replica_ratio_fast by 1.4 % and write_ratio_fast by 2.4 % against a reference run (gear, reltol 1e-4, 5 ps steps), and gear at the default charge tolerance moved replica_ratio_low by 4 %. Neither was kept.

In the same change the output latch gained eight set gates on SAE (doc/notes/output_latch_access.rst), so SAE carries 35.8 fF here, and the write driver's OK gate takes WRITE. With those netlists and the new device order, a 40-sample run at ss_cold gave replica_ratio_mismatch_low 1.191, under the 1.2 limit. The middle stage of the timer's low-range delay is now a longer-channel stage (rt_slow_long, 0.8 um), and the same run gave:

=======  ==================  ==============
Corner   Figure              Mean - 3 sigma
=======  ==================  ==============
ss_cold  replica_ratio_fast  1.252
ss_cold  replica_ratio_low   1.269
ss_cold  write_ratio_fast    5.304
ss_cold  write_ratio_low     6.083
=======  ==================  ==============

(``signoff sim signoff/sram64x4.toml replica_margin --corner ss_cold -j 3``, 40 samples, schematic.) The fast range is unchanged, because the longer stage sits only in the low-range chain. The access_low bench at ss_cold, 0 C, then gave replica_ratio 2.072 against 1.946 and t_access_ns 8.849 against 8.580. A run took 19.0 to 37.0 s of CPU in that run, with other runs sharing the machine. The other corners are in the CI run that the README names.

On the redrawn cell
-------------------

The redrawn cell (design review R21) gives the bench WL15 20.75 fF, VVSS15 10.54 fF, WLA 18.70 fF, WLB 17.80 fF, RBL 11.34 fF, RWL 8.62 fF plus 2 fF of periphery and RBL_REP 10.97 fF, and its timer resets on GO and ends the write on the write driver's dummy WLA line. The first drawing put RBL_REP at 12.5 fF against 11.3 fF on RBL0, because the replica's VDDA strap ran beside it; moving the strap 0.44 um clear brought RBL_REP within 3 % of a real RBL. At ss_cold, 40 samples (``signoff sim signoff/sram64x4.toml replica_margin --corner ss_cold -j 3`` on commit af1d5ed, schematic):

=======  ==================  ==============
Corner   Figure              Mean - 3 sigma
=======  ==================  ==============
ss_cold  replica_ratio_fast  1.250
ss_cold  replica_ratio_low   1.350
ss_cold  write_ratio_fast    5.350
ss_cold  write_ratio_low     4.571
=======  ==================  ==============

The low range's write ratio fell from 6.08 because a write now skips the low range's extra replica delay.

Running the bench
-----------------

You run one corner with::

    signoff sim signoff/sram64x4.toml replica_margin --corner ss_cold --samples 40 -j 3 --out build/rm40_ss_cold

The four rows replica_ratio_mismatch_fast and _low and write_ratio_mismatch_fast and _low in signoff/sram64x4.toml judge mean minus 3 sigma of the 40 samples against 1.2 at every corner.
