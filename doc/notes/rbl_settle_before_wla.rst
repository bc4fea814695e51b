RBL settling ahead of WLA and WLB
=================================

WLA or WLB may open only once the RBL of the column carries the write data,
because the column-half-selected cells connect their node X, and through it
Q or QB, to the RBL. After the write path was shortened to six stages, RBL
reached 90 % of its swing at 271 ps at ff 1.32 V 85 C and WLA crossed 50 % at
271 ps, so WLA started to rise on an unsettled RBL.

Cause
-----

The drive and the column gates were enabled by the same signal (DRV). From
the drive enable to RBL there is one gate and the RBL swing, and from DRV
to WLA there are only two gates, which at ff are no longer than the RBL
swing of about 60 ps.

The block testbench at ff 1.32 V 85 C showed it.

Fix
---

The column gates now take ARM, which is DRV through two more inverters. The
RBL pull-down was also made a stack of two 2 um NMOS and its gate NOR2
2 um pull-ups. RBL now settles 106 ps before WLA at ff and 255 ps before at
ss 1.08 V. The write delay in the row decoder keeps WL at least 100 ps
behind WLA and WLB (see decoder_read_delay.rst).
