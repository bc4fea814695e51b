Order at the end of a write
===========================

At the end of a write the word line falls first, then WLA and WLB, and only
then is the RBL drive released. In the first version of the write driver
the drive was released 56 ps before WLA and WLB were low at ff 1.32 V 85 C,
and 86 ps before at ss 1.08 V 0 C.

Cause
-----

WLA and WLB end through the signal OK (GO and not END), which feeds the 32
column gates. OK came from a 1.2 um inverter, a fanout of about 27, and fell
more slowly than the five-inverter delay that releases the drive.

The block testbench showed it in both writes (WLA of column 1 and WLB of
column 5) at tt, ff and ss 1.08 V.

Fix
---

OK is driven by a 6 um inverter from a NAND2 with 2 um pull-ups. The
release now follows the fall of WLA and WLB to 10 % by 128 ps at ff, 189 ps
at tt, 314 ps at ss 1.08 V and 741 ps at ss 0.85 V.

The drive gate also falls two stages late when GO falls, so the same order
holds when GO ends an access before RWL has fallen.

Recovery between writes
-----------------------

After GO falls, the write driver needs ten gate stages to clear the RWL
latch and the release delay, and ENDD falls 1.9 ns after GO at ss 0.85 V
0 C. Until then GOD cannot rise, so a write that starts early raises WLA and
WLB late while the word line keeps its own timing.

Two writes back to back at ss 0.85 V 0 C, in the block testbench with STOP
from a buffered pulse, gave these leads of WL over WLA and WLB in the second
write.

=================  =============
GO low between     Lead in the
the writes (ns)    second write
=================  =============
1.76               541 ps
1.27               113 ps
0.91               -271 ps
=================  =============

GO must therefore stay low for at least 1.3 ns at 0.85 V between two
writes.
