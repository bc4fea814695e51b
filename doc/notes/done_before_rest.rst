DONE before the timer is at rest
================================

The design review (R11) found that a short cycle could lose an access without any error. With a write and then a read at ss 1.08 V 0 C, a CLK edge that came just after DONE fell (a period near 5.5 ns, or 12.5 ns at 0.85 V) started the next access while the replica timer was still resetting. The read then kept the old Q and the write never raised its word line.

Cause
-----

DONE was the AND of GO and the delayed precharge flag PCH_D, so it fell as soon as the sequencer dropped GO. At that moment the STOP latch was clear but the SAE pulse chain, PCH and PCH_D still took five slow stages and three gates to return. A new GO met a PCH_D that was still high and got DONE within four gates. An edge that came while GO was still high also reloaded RA, COL, DIN, WRITE and MODE_LOW under the running access.

Fix
---

DONE no longer takes GO. It is PCH_D with the replica detector and RWL at rest, and PCH_D is the last chain of the timer to reset after GO falls, so DONE stays high until the timer is back at rest. The sequencer takes a CLK edge only while it is ready, with GO and DONE both low, and ignores an edge that comes while it is busy, whole. The minimum clock period and CLK low time of each range are still to be found on the extracted array.
