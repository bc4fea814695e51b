Column lines of the redrawn array
=================================

The first signoff of the redrawn array gave WLA0 25.5 fF, WLB0 25.6 fF and
WL0 25.9 fF, against 15.1, 16.3 and 19.4 fF with the old cell, although the
cell had shrunk from 26.4 to 11.2 um2. Of WLA0, 13.4 fF was coupling to WLB0.

Cause
-----

WLA and WLB ran the whole column on Metal2, 0.205 um apart. WL also needs a
Metal2 line in every cell, because the gates of MR2 in row B and MP2 above
row P are 2.1 um apart.

Fix
---

WLB and RBL moved to Metal4 through via stacks at their contacts, the VDDA
strap of the replica column moved to the outer edge of the array, MP2 moved
beside the VR leg next to its gate contact, and the WL line moved over row P.
The run of ``signoff run signoff/sram_array.toml`` on commit 5407ab4
(build/signoff/sram_array) then gave:

=========  ======  =========
Line       Wire    Old cell
=========  ======  =========
WL0        21.9    19.4
WL15       21.9    19.4
VVSS15     10.5    15.6
WLA0       18.8    15.1
WLB0       17.8    16.3
RBL0       11.3    11.0
RWL        8.6     8.6
RBL_REP    12.5    9.75
=========  ======  =========

Values are in fF, each the sum of the capacitors on that net in the
extracted netlist. WL0 and RBL0 stay above the 12 fF and 8 fF aimed at. A
Magic extraction of the bit cell alone gave 1.39 fF of WL per cell, and 0.40
fF with the WL Metal2 line left out, so the line and the gates it joins carry
most of it. RBL on Metal4 is 0.70 fF per cell. By the extraction's area and
perimeter values, about 0.17 fF of it are the minimum-area pads of its via
stack, and a trial with RBL on Metal5 changed the total by less than 0.02 fF.
