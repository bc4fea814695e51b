Minimum clock period
====================

An access takes one rising CLK edge and runs until DONE falls again. The replica timer raises DONE once the bitlines are restored, the sequencer drops GO, and GO's fall resets every chain of the timer at once, so DONE falls two gates later. The sequencer ignores an edge that comes while GO or DONE is high, so a clock that is too fast loses accesses rather than corrupting them, and an edge must also stay out of the window after DONE's fall, where some of the sequencer's registers can take it and others not. The minimum clock period is therefore the time the core needs for its slowest access, here the write, plus that window, and it is set by the slow corner.

How it was measured
-------------------

``make cycle`` (scripts/cycle.py) retypes the access bench of each range at another clock period and runs it at ss_cold, at 0 and 85 C, with ``signoff sim`` on the extracted array and the schematic periphery. The bench writes row 15, reads row 0 right after the write and then reads the written word. A period passes when both reads return their data and the ready margin is not negative at both temperatures. The ready margin is the period, less the latest DONE fall after its CLK edge (the write's), less the window after DONE's fall at the corner (bench/cosim/launch_table.svh). The bench's sequencer runs in d_cosim and takes DONE at once, so without this check a period could pass whose next edge falls inside the window. The period is bisected between a failing and a passing bound to 0.25 ns (fast range) and 0.5 ns (low range), and the minimum is then run once at ff_hot. The clock keeps a 50 % duty cycle throughout, so the CLK low time at the minimum is half the period. A shorter low time with a longer high time was not tried.

Results
-------

Every step that ``make cycle`` ran on commit d7ee69b is listed, the failures too. That commit holds the timer that resets on GO and the write that ends by logic, with the first redrawn array (3.305 by 3.39 um cells, WL0 21.9 fF, RBL0 11.3 fF, RBL_REP 12.5 fF). The final array of commit 3bf512a has lighter replica and row lines, so its write ends sooner (the ready_margin rows below). Every read of every step returned its data, so each failure is a next edge inside the window.

.. list-table::
   :header-rows: 1

   * - Range
     - Period (ns)
     - Corner
     - Result
     - Slowest t_access
     - Ready margin
   * - fast
     - 8.00
     - ss_cold
     - fail
     - 3.706 ns
     - -0.792 ns
   * - fast
     - 9.00
     - ss_cold
     - pass
     - 3.692 ns
     - 0.247 ns
   * - fast
     - 8.50
     - ss_cold
     - fail
     - 3.697 ns
     - -0.288 ns
   * - fast
     - 8.75
     - ss_cold
     - fail
     - 3.688 ns
     - -0.045 ns
   * - fast
     - 9.00
     - ff_hot
     - pass
     - 1.863 ns
     - 4.870 ns
   * - low
     - 20.00
     - ss_cold
     - fail
     - 9.396 ns
     - -0.287 ns
   * - low
     - 25.00
     - ss_cold
     - pass
     - 9.418 ns
     - 4.725 ns
   * - low
     - 22.50
     - ss_cold
     - pass
     - 9.424 ns
     - 2.190 ns
   * - low
     - 21.00
     - ss_cold
     - pass
     - 9.423 ns
     - 0.678 ns
   * - low
     - 20.50
     - ss_cold
     - pass
     - 9.423 ns
     - 0.163 ns
   * - low
     - 20.50
     - ff_hot
     - pass
     - 4.190 ns
     - 12.912 ns

Before the repairs of design review R22, the same bisection without the window check found 9.00 ns and 20.0 ns (commit d6d8726), and the published 10 and 22 ns put the edge after a write inside the window at ss_cold. The write now ends later, because the precharge waits for the write driver's dummy WLA line, but the timer's rest after GO shrank from up to 2.25 ns to 0.46 ns (fast) and from 4.23 ns to 1.06 ns (low) at ss_cold, and a write skips the low range's extra replica delay (doc/notes/low_range_period.rst).

Published timing
----------------

The published minimum is the measured one with at least 10 % added, rounded up to a whole nanosecond. The rows ready_margin_fast and ready_margin_low hold the same rule at the published period at every corner and temperature: the ready margin must be at least a tenth of the period. The whole-macro benches run at the published periods, except the functional pattern of the low-voltage range, which keeps 30 ns. Its stretch run at 0.80 V, below the range, lost a read at 21 ns (signoff sim of pattern_low at ss_cold on commit dcebd76's netlists), and the stretch row runs at the same period as the range's own row.

.. list-table::
   :header-rows: 1

   * - Range
     - Measured minimum (ss_cold)
     - Published minimum clock period
     - Published minimum CLK low time
   * - Fast (1.08 to 1.32 V)
     - 9.00 ns
     - 10 ns
     - 5 ns
   * - Low-voltage (0.85 to 0.95 V)
     - 20.5 ns
     - 23 ns
     - 11.5 ns

These figures come from the schematic periphery with the extracted array and the sequencer in d_cosim with the routed launch of each corner (bench/cosim/launch_table.svh).
