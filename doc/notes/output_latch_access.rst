Read access after SAE
=====================

Symptom
-------

On the drawn array, access_fast at ss_cold 85 C gave 3.749 ns (CI run of commit 71ab819). That leaves 0.25 ns under the 4 ns limit, short of the 0.3 ns the design review keeps for the routed sequencer's launch (R14).

Cause
-----

An ngspice run of the signoff deck of that corner (commit 1c3595f, schematic periphery, extracted array), timed at half the supply on each node of the slower read (row 15, Q1 and Q3 falling), gave:

.. list-table::
   :header-rows: 1

   * - Step
     - Time (ns)
   * - CLK at the pin to GO at the core (sequencer launch)
     - 0.554
   * - GO to GO_CORE (go_delay)
     - 0.667
   * - GO_CORE to EN (row_control, four stages)
     - 0.290
   * - EN to WL15
     - 0.201
   * - WL15 to STOP (replica column and timer)
     - 1.327
   * - STOP to SAE (NAND3 and driver)
     - 0.255
   * - SAE to Q1
     - 0.455

The output latch took almost half a nanosecond after SAE. SAE opened an NMOS pass gate whose PMOS half waited for SAE_N, one inverter later, so a rising LN came through the NMOS alone, slowly, and then passed three more stages (LB, QD, Q).

Fix
---

1. The latch is now a NAND set/reset pair in netlist/read_column.sp: SN = not (M and SAE) and RN = not (not M and SAE) set and reset it while SAE is high, and it holds while SAE is low. Q = not (Y and RN), so a read of 0 reaches Q three stages after SAE and a read of 1 two stages after it, pulled up straight from RN. SAE_N is gone. The bench preloads of the latch moved from LN to Y and YB.
2. The SAE driver in netlist/replica_timer.sp went from 2/1 um to 3/1.5 um and its NAND3 stack from 0.9 to 1.2 um, for the eight set gates and 131 um of wire.

The first latch (Q an inverter of Y) raised e_read_pj at tt from 2.474 to 2.523 pJ, over the 2.5 pJ limit. The write driver's word-line gate OK rose in every access and carried 32 column gates that only a write uses. OK is now gated by WRITE (netlist/write_driver.sp), which is settled before GO reaches the core, so a write is timed as before.

Each step was run with ``signoff sim signoff/sram64x4.toml`` on the extracted array:

.. list-table::
   :header-rows: 1

   * - Netlists
     - access_fast ss_cold 85 C (ns)
     - access_low ss_cold 0 C (ns)
     - e_read_pj tt
   * - before (CI run of 71ab819)
     - 3.749
     - 9.081
     - 2.474
   * - NAND latch, Q an inverter of Y
     - 3.667
     - 8.854
     - 2.523
   * - and OK gated by WRITE
     - not run
     - not run
     - 2.374
   * - and Q = not (Y and RN)
     - 3.626
     - 8.695
     - 2.394
   * - and the larger SAE driver
     - 3.565
     - see the README
     - 2.404

With the larger SAE driver, the replica_ratio of that access_fast run was 1.974, against 1.986 before, and write_ratio 3.327. The skew run (ss_cold, 0.49 ns applied) gave 0 failures and reset_write (tt) 0 failures on the netlists with the gated OK and the NAND Q driver.
