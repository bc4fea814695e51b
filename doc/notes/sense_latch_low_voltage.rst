Output latch at the low-voltage range
=====================================

In the first whole-macro run of access_low at tt and 0.9 V, Q never left the value it was given at the start, although the RBLs, STOP and the sense outputs behaved as at 1.2 V. access_fast passed at 1.2 V with the same netlists.

Cause
-----

SAE came from a NOR3 with three PMOS devices in series, and the pulse lasted two slow stages. At 0.9 V the stacked pull-up rose too slowly, and SAE peaked at 0.64 V before the pulse ended. The latch's NMOS pass device then barely conducted, and its PMOS pass device could not pull LN down to 0, so the latch kept its old value. The Q driver hung directly on LN, which made LN slow to move as well.

Fix
---

SAE is now a NAND3 followed by a driver, the pulse lasts three slow stages (about 0.9 ns at ss 0.85 V), the latch pass gate is twice as wide, and the Q driver has a small first stage, so LN carries only one inverter and the feedback. Hand runs of the access_low deck on the schematic, with the first-cut row decoder, then gave 6.08 ns at tt and 9.46 ns at ss_cold (0.85 V, 0 C), with Q held through the precharge in both.
