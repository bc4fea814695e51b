Low-range cycle after the routed launch
=======================================

Once the launch table took the routed sequencer's CLK-to-GO delay, ``make cycle`` found a minimum period of 20.0 ns at ss_cold in the low-voltage range, where the published period was 21 ns. That left 5 % of margin, against the 10 % that every published period carries (doc/timing.rst). The fast range moved from 8.75 to 9.00 ns, which still leaves 10 ns with 11 %.

Cause
-----

The first launch table held one kit flip-flop into one buffer. The routed sequencer adds its clock tree and an output buffer, so its launch is 0.578 ns against 0.396 ns at ss_cold in the fast range, and 1.349 ns against 0.885 ns in the low range, where the fast-range path is scaled by the kit cells' measured slow-down at 0.85 V (doc/notes/routed_sequencer.rst). An access holds the launch twice before the macro is ready again: CLK to GO, and DONE to the fall of GO, which passes through the same output buffer. The low range lost about 0.9 ns of its margin that way.

Fix
---

The low-voltage range's published minimum clock period is now 22 ns, and its CLK low time 11 ns. The access benches, the low-range skew bench, the standby bench, the model's access harness and the sequencer bench run at 22 ns. The read access itself does not depend on the period: the fast-range read at ss_cold, 85 C took 3.758 ns in the 9 ns step of the bisection, inside the 4 ns limit.
