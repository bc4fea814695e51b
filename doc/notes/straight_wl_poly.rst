Straight WL poly across the well edge
=====================================

Two floorplans were drawn to join the MR2 and MP2 gates with poly, so that WL
needs one contact per cell and no Metal2 jumper. Neither was kept. Both passed
LVS and extraction in ``signoff run signoff/sram_array.toml`` on trial copies
of the layout script, which were not committed.

In the first, the MP2 gate ran along the top of the cell, down the cell edge
between the row ends of neighbouring cells and under row B into the MR2 gate,
with the WL line on the MP2 contact. The cell grew to 3.355 um by 3.39 um and
WL0 rose from 21.9 to 22.5 fF, with 5.7 fF of it to WL1.

In the second, the rows were reordered: storage row L next to the VSS rail,
read stack row U above it, and row P holding MPL, MP2 and MPR, so that MR2 and
MP2 stood on one straight poly 1 um long. MP1 and MP3 moved to a bar under the
VDDA rail with their own gate contacts, whose poly and WLB stack are shared
with the mirrored row. The cell was 3.46 um by 3.385 um (11.71 um2). The
first column below had the WL line over the well edge on a Metal2 stub, the
second had it on the WL gate contact.

=========  ===========  ==========  =========
Line       WL on        WL on the   Cell of
           Metal3 stub  contact     aee5107
=========  ===========  ==========  =========
WL0        19.4         17.8        20.8
WLA0       20.5         18.5        18.7
WLB0       22.8         25.8        17.8
RBL0       11.4         12.6        11.3
RWL        18.8         18.8        8.6
=========  ===========  ==========  =========

Values are in fF, the sums of the capacitors on each net in the extracted
netlist. Neither trial was DRC clean when it stopped (a Metal2 notch at the
shared WLB stack, then a Metal1 space at the c2 gate contact).

Cause
-----

Poly costs about 0.1 fF per um in the kit's extraction (87 aF per um2 and
44.5 aF per um of edge), more than any metal, so the 4.8 um loop of the first
trial cost more than the jumper it replaced. In the second trial, WLA and WLB
need two gate contacts per cell instead of one, because their poly no longer
runs from the nmos rows to row P. WLB's Metal2 then ran 0.215 um from the QB
jumper and 0.28 um from the WL pad, and WLB rose by 5 to 8 fF. The WL contact
pad and its Metal2 still sat between the WLA and WLB contacts, which kept WL
at about 1.1 fF per cell. RWL rose to 18.8 fF, 16.5 fF of it to VSS, through
the replica's new Metal2 ties to VSS 0.27 um beside it.

Fix
---

The cell of 5407ab4 was kept, with the MP2 contact pad turned down, the WL
jumper turned at the row line and the replica's VDDA strap moved out, which
gave the figures of the last column. A straight WL needs a floorplan that
also keeps one poly for each of WLA and WLB, or that keeps their second
contacts well apart from the QB jumper and the WL pad.
