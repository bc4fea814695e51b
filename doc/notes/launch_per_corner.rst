Sequencer launch for each corner
================================

The whole-macro benches run the sequencer in Icarus through d_cosim, and the wrapper (bench/cosim/sequencer_cosim.sv) delays every output change by the launch of the corner and range that the deck runs at. The launches are in bench/cosim/launch_table.svh, which ``make launch`` writes with scripts/launch/launch.py and which is committed with it.

What the wrapper counts
-----------------------

The deck simulates a kit sg13g2_buf_1 on each sequencer input (Xin_*) and on each output (Xout_*), so the wrapper models only what lies between them. A table entry is the CLK to Q delay of sg13g2_dfrbp_1 into one sg13g2_buf_1 input and 5 fF of wire, plus the slew penalty. The slew penalty is the extra delay of the output buffer when its input is Q's own edge rather than the 10 ps edge of the dac_bridge that drives Xout_* in the deck. Neither buffer is in the table.

The wrapper subtracts what the deck itself adds: the d_cosim delay (300 ps), the adc_bridge delay (10 ps) and half of the dac_bridge ramp (5 ps). The d_cosim delay must stay at least the bench's TMAX (300 ps), so no launch can be shorter than 315 ps. A shorter table entry is applied as 315 ps, and the run log shows both figures, for example::

    sequencer_cosim: corner tt, fast range, launch 0.261 ns, applied 0.315 ns

The clock network of a routed sequencer is not modelled. The flip-flop's CLK is taken as the output of one kit buffer driving one flip-flop (a 100 ps slew in the Liberty lookup).

How the wrapper finds the corner
--------------------------------

A deck does not know its corner's name, so sram64x4_seq reads ``sg13g2_lv_nmos_ctl`` from the kit's MOS model section (cornerMOSlv.lib) and raises one of five corner bits. Constant sources drive the bits into d_cosim ahead of CLK. Each ``_mismatch`` section that ``--samples`` runs use sets the same value as its corner.

.. list-table::
   :header-rows: 1

   * - Bit
     - Sections
     - sg13g2_lv_nmos_ctl
   * - tt
     - mos_tt, mos_tt_mismatch
     - 1.2080
   * - ss
     - mos_ss, mos_ss_mismatch
     - 0.4939
   * - ff
     - mos_ff, mos_ff_mismatch
     - 1.4310
   * - sf
     - mos_sf, mos_sf_mismatch
     - 0.8509
   * - fs
     - mos_fs, mos_fs_mismatch
     - 1.3195

If the models match no corner (mos_tt_stat, for example), no bit is raised, and the wrapper stops Icarus with a FATAL line, which voids the run. It never falls back to another corner's launch. The run stays in the range that MODE_LOW selects, and changes before the first access (the reset) take the fast-range launch.

Launch table
------------

The fast range reads the kit's Liberty at a 100 ps CLK slew. The kit has no skewed Liberty, so sf and fs take the slow one (1.08 V, 125 C), the only one at their supply, which bounds a skewed process from above. The low-voltage range runs scripts/launch/launch_low.sp in ngspice on the kit's cell netlists at the corner's process, ``vdd_low`` and temperature from signoff/sram64x4.limits.toml. Each entry is the worse of the rising and falling Q edge, and the rising edge was the worse in every case. The ngspice column repeats the fast-range path at the corner's own process, ``vdd`` and temperature as a check, and is not used.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Launch (ns)
     - Applied (ns)
     - Source
     - ngspice check (ns)
   * - tt
     - fast
     - 0.261
     - 0.315
     - Liberty typ_1p20V_25C
     - 0.230 (1.2 V, 27 C)
   * - ss_cold
     - fast
     - 0.396
     - 0.396
     - Liberty slow_1p08V_125C
     - 0.379 (1.08 V, 0 C)
   * - ff_hot
     - fast
     - 0.176
     - 0.315
     - Liberty fast_1p32V_m40C
     - 0.155 (1.32 V, 85 C)
   * - sf_cold
     - fast
     - 0.396
     - 0.396
     - Liberty slow_1p08V_125C
     - 0.284 (1.08 V, 0 C)
   * - fs_hot
     - fast
     - 0.396
     - 0.396
     - Liberty slow_1p08V_125C
     - 0.297 (1.08 V, 85 C)
   * - tt
     - low
     - 0.484
     - 0.484
     - ngspice, tt, 0.9 V, 27 C
     -
   * - ss_cold
     - low
     - 0.885
     - 0.885
     - ngspice, ss, 0.85 V, 0 C
     -
   * - ff_hot
     - low
     - 0.292
     - 0.315
     - ngspice, ff, 0.95 V, 85 C
     -
   * - sf_cold
     - low
     - 0.576
     - 0.576
     - ngspice, sf, 0.85 V, 0 C
     -
   * - fs_hot
     - low
     - 0.562
     - 0.562
     - ngspice, fs, 0.85 V, 85 C
     -

The former wrapper applied 0.491 ns (fast) and 1.083 ns (low) at every corner. Both figures contained one sg13g2_buf_1 that the deck also simulates. At ss, 0.85 V and 0 C that buffer accounts for 294 ps, of which the slew penalty keeps 96 ps.

tests/test_launch.py checks the table, the corner bits against every section of cornerMOSlv.lib, and the wrapper in ngspice. For the last check, tests/cases/launch_seq.sp runs sram64x4_seq alone at each corner. The delay from the buffered CLK to the dac_bridge output of GO lay within 14 ps of the applied launch in both ranges, because the adc_bridge sees a crossing only at the next time point.

Read access before and after
----------------------------

Each figure below comes from ``signoff sim signoff/sram64x4.toml BENCH --corner CORNER -j 1`` on the schematic, with the array's estimated wires. The runs before the change are from commit 72296d5 (build/runs/before_*), and those after it from commit 7da1490 (build/runs/after_*). t_access is the slower of the bench's two reads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Temp (C)
     - t_access before (ns)
     - t_access after (ns)
     - write_ratio before, after
     - replica_ratio before, after
   * - access_fast
     - tt
     - 0
     - 2.4337
     - 2.2414
     - 7.2174, 7.2210
     - 2.3116, 2.3129
   * - access_fast
     - tt
     - 85
     - 2.5924
     - 2.4031
     - 7.3567, 7.3202
     - 2.4826, 2.4923
   * - access_fast
     - ss_cold
     - 0
     - 3.4786
     - 3.3672
     - 7.0075, 6.9968
     - 1.9871, 1.9873
   * - access_fast
     - ss_cold
     - 85
     - 3.6189
     - 3.5073
     - 6.9361, 6.9234
     - 2.1999, 2.1999
   * - access_low
     - tt
     - 0
     - 5.8048
     - 5.1980
     - 9.3267, 9.3239
     - 2.8634, 2.8702
   * - access_low
     - tt
     - 85
     - 5.8488
     - 5.2132
     - 9.8138, 9.8143
     - 3.4260, 3.4070
   * - access_low
     - ss_cold
     - 0
     - 8.7329
     - 8.5266
     - 8.4824, 8.4826
     - 2.2434, 2.2453
   * - access_low
     - ss_cold
     - 85
     - 8.3602
     - 8.1431
     - 8.9028, 8.9848
     - 2.7391, 2.7429

The access fell by 0.19 ns at tt and 0.11 ns at ss_cold in the fast range, and by 0.61 to 0.64 ns at tt and 0.21 to 0.22 ns at ss_cold in the low range. These steps match the change of the applied launch (0.506 to 0.315 ns, 0.506 to 0.396 ns, 1.098 to 0.484 ns and 1.098 to 0.885 ns, the bridges included). The ratios moved by under 1%. The skew bench at ss_cold after the change (``signoff sim signoff/sram64x4.toml skew --corner ss_cold -j 1``) counted 0 failures, with the controls 0.495 ns behind GO.

Limits of the table
-------------------

You should keep the following in mind when you read access figures:

- At tt and ff_hot in the fast range, and at ff_hot in the low range, the applied launch is up to 139 ps longer than the table's, because of the 315 ps floor. A d_cosim delay of 150 ps would need a TMAX of 150 ps in the whole-macro decks.
- The table follows the corner's own temperature, but the access rows run every corner at 0 and 85 C. The low-range launch falls as the temperature rises (ngspice, the same deck): 0.499 and 0.452 ns at tt and 0.9 V, 0.885 and 0.760 ns at ss and 0.85 V, 0.311 and 0.292 ns at ff and 0.95 V, 0.576 and 0.508 ns at sf, and 0.646 and 0.562 ns at fs, at 0 and 85 C. At fs and 0 C the applied launch is therefore 84 ps short, and at tt and 0 C 15 ps short.
- The 0.80 V stretch row at ss_cold applies the 0.85 V launch (0.885 ns). At 0.80 V and 0 C the same path takes 1.164 ns.
- The sf and fs launches of the fast range are about 0.1 ns above the ngspice check, because they come from the slow Liberty.
- The routed sequencer's delays and clock network will replace these figures once the flow exists.
