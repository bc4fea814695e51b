Read energy and access on the drawn array
=========================================

Symptom
-------

The first whole-macro runs with the extracted array (capacitance only) missed two locked rows. The periphery wire estimates in sram_core.sp had been scaled to the drawn outline (130.9 x 55.6 um) at 0.2 fF/um, with the replica column on the right of the array, so RWL, STOP, GO_CORE, PRE_N, SAE and COL each crossed the array's width (131 um, 26.2 fF).

.. list-table::
   :header-rows: 1

   * - Figure (signoff sim, schematic periphery, extracted array)
     - Value
     - Limit
   * - access_fast t_access_ns, ss_cold, 0 and 85 C
     - 3.877 and 4.016 ns
     - 4 ns
   * - energy e_read_pj, tt
     - 2.706 pJ
     - 2.5 pJ

Cause
-----

The drawn cell is 7.65 x 3.45 um against the planned 3.4 x 2.0 um, so the array lines carry more wire than the estimates the periphery was sized for (WL0 19.4 fF against 11.6 fF, RBL0 11.0 fF against 6.4 fF), and the periphery wires grew with the outline. Splitting the supply current of the tt energy run by block (ngspice on the signoff deck, each block fed through its own 0 V source) gave:

.. list-table::
   :header-rows: 1

   * - Supply and block
     - Energy per read (pJ)
   * - VDDA (array, precharge, VVSS restore)
     - 0.850
   * - VDD, row decoder
     - 0.875
   * - VDD, replica timer
     - 0.374
   * - VDD, write driver
     - 0.338
   * - VDD, read column
     - 0.161
   * - VDD, GO entry
     - 0.107

Every RBL of the read row reached 0.03 to 0.04 V before the precharge, so the VDDA share is the full swing of 16 RBLs. Cutting that swing would lower replica_ratio, which the mismatch rows need near 2.

Fix
---

1. The replica column moved to the left edge of the array, beside the row decoder and the replica timer (layout/sram_array.tcl), so RWL (10 um) and STOP (20 um) stay short. access_fast at ss_cold became 3.682 and 3.832 ns, replica_ratio 1.837 and 2.029, and e_read_pj 2.617 at tt.
2. The row decoder's shared enable and footer were trimmed (netlist/row_decoder.sp): the row gate's NMOS stack from 2.4 to 1.6 um, the EN driver from 12/4 to 8/2.7 um, the per-row VVSS pull-down from 12 to 8 um, the footer from 30 to 20 um and its driver from 4/2 to 3/1.5 um.

The trims were tried one at a time on the tt energy deck with the replica column on the left (ngspice on the signoff deck, before the launch change):

.. list-table::
   :header-rows: 1

   * - Variant
     - e_read_pj
   * - as drawn, replica column on the left
     - 2.617
   * - decoder enable and row gate
     - 2.538
   * - write driver column gates and OK driver (rejected)
     - 2.565
   * - both of the above
     - 2.490
   * - both, and the footer
     - 2.424
   * - both, the footer, and the RBL drive devices (rejected)
     - 2.467 (against 2.490 without the footer)

The write driver's trims were not kept. Smaller WLA and WLB pull-ups delay the fall of WLA and WLB against the release of the RBL drive, the order that write_end_order.rst sets. The smaller footer costs about 2 % of replica_ratio (access_fast, ss_cold, 0 C: 1.826 against 1.790) and 18 ps of access.

The runs of the final netlists are given in the README.
