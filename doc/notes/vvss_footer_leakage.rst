Standby leakage of the VVSS footer
==================================

The 16 VVSS pull-downs of the row decoder sit over one footer NMOS that is
off in standby. With single-finger devices (16 pull-downs of 12 um and a
30 um footer) the decoder drew 48 nA from VDDA at ff 85 C 0.95 V, against an
allowance of 20 nA. Stacking two 60 um footers made it worse (60 nA).

Cause
-----

In this PDK a wide single finger leaks far more per micron than a narrow
one. At ff 85 C 0.95 V and L = 0.13 um an NMOS with its gate at 0 V leaks
1.4 nA/um at 0.3 um, 1.9 nA/um at 3 um and 4.6 nA/um at 30 um. The stack
with the pull-downs only halves the footer current, because the footer is
much narrower than the 192 um of pull-downs above it and the shared node
rises to only 110 mV.

The standby testbench (both blocks with GO low, RBLs held at VDDA through
ammeters, 300 ns transient, average over the last 100 ns) showed it.

Fix
---

The pull-downs and the footer are drawn as 1 um fingers (``ng`` equal to the
width in microns). A 30 um footer then leaks 45 nA alone and 15 nA under the
pull-downs, and its on resistance rises only from 20 ohm to 24 ohm.

=====================================  ==========
Standby at ff 85 C 0.95 V              Current
=====================================  ==========
Row decoder, VDDA                      16 nA
Row decoder, VDD                       419 nA
Write driver, VDD                      398 to 429 nA
Write driver, into each RBL            0.83 nA
=====================================  ==========

The decoder's VDD current rose from 277 nA when its read path was widened
for speed. It does not count toward the array standby budget, which is the
current into VDDA.

The VVSS of the selected row stays under 89 mV at ff 1.32 V 85 C with all
16 cells of the row discharging their RBLs.
