Late controls behind GO
=======================

In the first skew run (ss_cold, fast range, signoff sim on the schematic) RA, COL, DIN and WRITE reached the core 0.40 ns after GO through kit delay gates (sg13g2_dlygate4sd3_1), and the bench counted 8 failures. With sg13g2_dlygate4sd2_1, a skew of 0.19 ns, it had counted none.

Cause
-----

Every ordering inside the core assumed that the controls had settled when GO rose. The write of row 15 was the first access after the reset, so WRITE was still low when GO rose. The row decoder opened its read enable four stages after GO, the replica word line pulsed, and the write driver's latch took that pulse for the end of the word line, so WLA and WLB never rose and the write was lost. The reads that followed returned the old data.

Fix
---

GO now enters the core through go_delay, two long-channel stages and an AND gate that delay only its rise. The controls settle before any block sees GO, and a reset or DONE still ends the access at once. The skew run then gave 0 failures with the controls 0.50 ns behind GO at the core inputs (GO itself is lighter there now, so the same delay gates give a larger skew).
