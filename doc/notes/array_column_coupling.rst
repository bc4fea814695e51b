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
Later the MP2 gate contact pad was turned down, away from the VDDA rail, the
WL jumper was turned at the row line instead of at the MP2 contact, away from
the mirrored row's WL, and the replica's VDDA strap moved 0.25 um left of the
cell, 0.44 um clear of RBL_REP.

The cell pitch is 3.305 um by 3.39 um (11.20 um2), and the 17 columns of 16
rows, the replica column included, span 56.185 um by 54.24 um of pitch. The run of
``signoff run signoff/sram_array.toml`` on commit aee5107
(build/signoff/sram_array) gave:

=========  ========  =======  ========
Line       aee5107   5407ab4  Old cell
=========  ========  =======  ========
WL0        20.8      21.9     19.4
WL15       20.8      21.9     19.4
VVSS15     10.5      10.5     15.6
WLA0       18.7      18.8     15.1
WLB0       17.8      17.8     16.3
RBL0       11.3      11.3     11.0
RWL        8.6       8.6      8.6
RBL_REP    11.0      12.5     9.75
=========  ========  =======  ========

Values are in fF, each the sum of the capacitors on that net in the
extracted netlist. RBL_REP must stay within 10 % of RBL0, so that the
replica column carries the wire of a real column. It is now 3 % under RBL0.
Before the strap moved it was 11 % over, with 3.7 fF to VDDA against 0.3 fF
from RBL0 to VDDA.

WL0 and RBL0 stay above the 12 fF and 8 fF aimed at. A Magic extraction of
the bit cell of 5407ab4 alone gave 1.39 fF of WL per cell, and 0.40 fF with
the WL Metal2 line left out, which also leaves the gates and their contacts
off the net. RBL on Metal4 is 0.70 fF per cell. By the extraction's area and
perimeter values, about 0.17 fF of it are the minimum-area pads of its via
stack, and a trial with RBL on Metal5 changed the total by less than 0.02 fF.
Of RBL0, 3.1 fF goes to VSS, 2.7 fF to WLB0 and 1.1 fF to WLA0, so wider
spacing alone cannot bring it to 8 fF. The floorplans tried for a shorter WL
are described in Straight WL poly across the well edge.
