Minimum clock period
====================

An access takes one rising CLK edge and runs until the replica timer raises DONE and every chain of the timer is back at rest. The sequencer ignores an edge that comes while GO or DONE is high, so a clock that is too fast loses accesses rather than corrupting them. The minimum clock period is therefore the time the core needs for its slowest access and its reset, and it is set by the slow corner.

How it was measured
-------------------

``make cycle`` (scripts/cycle.py) retypes the access bench of each range at another clock period and runs it at ss_cold, at 0 and 85 C, with ``signoff sim`` on the extracted array and the schematic periphery. The bench writes row 15, reads row 0 right after the write and then reads the written word. A period passes when both reads return their data at both temperatures. The period is bisected between a failing and a passing bound to 0.25 ns (fast range) and 0.5 ns (low range), and the minimum is then run once at ff_hot. The clock keeps a 50 % duty cycle throughout, so the CLK low time at the minimum is half the period. A shorter low time with a longer high time was not tried.

Results
-------

Every step that ``make cycle`` ran on the netlists of commit 55d51c3 is listed, the failures too. A failing step lost a read, because the read's CLK edge came while the previous access was still resetting. The slowest access is the slower of the two reads; "none" means that no read of the run returned its data.

.. list-table::
   :header-rows: 1

   * - Range
     - Period (ns)
     - Corner
     - Result
     - Slowest t_access
   * - fast
     - 8.00
     - ss_cold
     - fail
     - none
   * - fast
     - 9.00
     - ss_cold
     - pass
     - 3.575 ns
   * - fast
     - 8.50
     - ss_cold
     - fail
     - 3.418 ns
   * - fast
     - 8.75
     - ss_cold
     - pass
     - 3.580 ns
   * - fast
     - 8.75
     - ff_hot
     - pass
     - 1.893 ns
   * - low
     - 20.00
     - ss_cold
     - pass
     - 8.871 ns
   * - low
     - 15.00
     - ss_cold
     - fail
     - none
   * - low
     - 17.50
     - ss_cold
     - fail
     - none
   * - low
     - 19.00
     - ss_cold
     - pass
     - 8.822 ns
   * - low
     - 18.00
     - ss_cold
     - fail
     - none
   * - low
     - 18.50
     - ss_cold
     - fail
     - 8.514 ns
   * - low
     - 19.00
     - ff_hot
     - pass
     - 3.943 ns

The first bisection, on commit dcebd76's netlists, before the output latch, the SAE driver, the gated OK and the longer low-range timer stage (doc/notes/output_latch_access.rst, doc/notes/replica_margin_bench.rst), found the same minima, 8.75 ns and 19.0 ns.

Before the first bisection, the access bench of the low range was also run at 21 ns at sf_cold and fs_hot, at 0 and 85 C (scripts/cycle.py's run at those corners): both passed, with a slowest access of 6.526 ns (sf_cold) and 6.538 ns (fs_hot).

Published timing
----------------

The published minimum is the measured one with at least 10 % added, rounded up to a whole nanosecond. The whole-macro benches run at the published periods, except the functional pattern of the low-voltage range, which keeps 30 ns. At 21 ns that pattern passed at ss_cold and 0.85 V (0 failures, slowest read 9.10 ns), but its stretch run at 0.80 V, below the range, lost a read (signoff sim of pattern_low at ss_cold on commit dcebd76's netlists). The stretch row is run at the same period as the range's own row, so both keep 30 ns.

.. list-table::
   :header-rows: 1

   * - Range
     - Measured minimum (ss_cold)
     - Published minimum clock period
     - Published minimum CLK low time
   * - Fast (1.08 to 1.32 V)
     - 8.75 ns
     - 10 ns
     - 5 ns
   * - Low-voltage (0.85 to 0.95 V)
     - 19.0 ns
     - 21 ns
     - 10.5 ns

These figures come from the schematic periphery with the extracted array and the sequencer in d_cosim with the launch of each corner. The routed sequencer's own delays are not in them yet.
