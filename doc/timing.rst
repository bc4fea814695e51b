Minimum clock period
====================

An access takes one rising CLK edge and runs until the replica timer raises DONE and every chain of the timer is back at rest. The sequencer ignores an edge that comes while GO or DONE is high, so a clock that is too fast loses accesses rather than corrupting them. The minimum clock period is therefore the time the core needs for its slowest access and its reset, and it is set by the slow corner.

How it was measured
-------------------

``make cycle`` (scripts/cycle.py) retypes the access bench of each range at another clock period and runs it at ss_cold, at 0 and 85 C, with ``signoff sim`` on the extracted array and the schematic periphery. The bench writes row 15, reads row 0 right after the write and then reads the written word. A period passes when both reads return their data at both temperatures. The period is bisected between a failing and a passing bound to 0.25 ns (fast range) and 0.5 ns (low range), and the minimum is then run once at ff_hot. The clock keeps a 50 % duty cycle throughout, so the CLK low time at the minimum is half the period. A shorter low time with a longer high time was not tried.

Results
-------

Every step that ``make cycle`` ran on commit d6d8726 (the netlists of commit 55d51c3, the routed sequencer's launch table and the decks' ``noopiter`` option) is listed, the failures too. A failing step lost a read, because the read's CLK edge came while the previous access was still resetting. The slowest access is the slower of the two reads; "none" means that no read of the run returned its data.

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
     - 3.758 ns
   * - fast
     - 8.50
     - ss_cold
     - fail
     - none
   * - fast
     - 8.75
     - ss_cold
     - fail
     - 3.600 ns
   * - fast
     - 9.00
     - ff_hot
     - pass
     - 1.895 ns
   * - low
     - 20.00
     - ss_cold
     - pass
     - 9.315 ns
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
     - fail
     - 8.984 ns
   * - low
     - 19.50
     - ss_cold
     - fail
     - 8.985 ns
   * - low
     - 20.00
     - ff_hot
     - pass
     - 4.124 ns

The ff_hot run of the low range at 20.0 ns was run twice: the first time its 85 C run was voided, because ``make build`` rebuilt the sequencer's d_cosim image while it ran, and its 0 C run passed. The row above is the rerun at 0 and 85 C on commit b992024, which differs from d6d8726 in the default low period of the decks and in comments only; ``make cycle`` retypes each deck at its own period.

The bisection before the routed launch, on commit 55d51c3 with the kit flip-flop's launch, found 8.75 ns and 19.0 ns. The routed sequencer's launch is 0.18 ns longer at ss_cold in the fast range and 0.46 ns longer in the low range, and a busy access holds it twice: once before GO rises and once between DONE's rise and GO's fall. That moved both minima by about one bisection step (doc/notes/routed_launch_cycle.rst).

Published timing
----------------

The published minimum is the measured one with at least 10 % added, rounded up to a whole nanosecond. The whole-macro benches run at the published periods, except the functional pattern of the low-voltage range, which keeps 30 ns. Its stretch run at 0.80 V, below the range, lost a read at 21 ns (signoff sim of pattern_low at ss_cold on commit dcebd76's netlists), and the stretch row runs at the same period as the range's own row.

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
     - 20.0 ns
     - 22 ns
     - 11 ns

These figures come from the schematic periphery with the extracted array and the sequencer in d_cosim with the routed launch of each corner (bench/cosim/launch_table.svh).
