Channel length and leakage in the bit cell
==========================================

The standby budget of the sram64x4 architecture (section Budgets) gave the write access devices MAL and MAR, and the RBL write pull-downs, longer channels to cut the standby current. In this kit that raises it. At ff, 85 C and 0.95 V an sg13_lv_nmos of 0.3 um width leaks 0.43 nA at 0.13 um length, 1.5 nA at 0.2 um and 3.2 nA at 0.3 um with its gate at 0 V, because the threshold voltage falls with length (reverse short-channel effect). A bit cell with MAL and MAR at 0.2 um drew 2.3 nA from VDDA and its precharged RBL.

Fix
---

Every NMOS in the cell stays at 0.13 um. The PMOS devices behave the usual way (0.54 nA at 0.13 um, 0.23 nA at 0.3 um for 0.15 um width), so the two storage pull-ups MPL and MPR are 0.3 um long. The cell then draws 1.10 nA in the state Q = 0 and 0.81 nA with Q = 1 (VDDA plus RBL, ff, 85 C, 0.95 V, a one-cell transient on the schematic). The write driver's RBL drive uses stacked devices instead of long ones.
