Rails of the drawn array without straps
=======================================

After the bit cell was redrawn, LVS of sram_array failed while the bit cell
and the replica passed on their own. First the WL ports lacked all their
gates. Then seven N-wells came out as nets of their own (``well@(-0.4,22.3)``
and six more), VDDA lacked 1190 pmos bodies and the nmos counts differed. The
first repair shorted VDDA to VSS.

Cause
-----

The old cell strapped the VSS and VDDA rails of every row together on
Metal2 at its edges. The new cell has no Metal2 track to spare, so the rails
of each row pair, and the N-well under each VDDA rail, stood alone. The
Metal3 row lines had also moved into the bit cell only, so the WL and VVSS
labels over the replica column sat on islands. The short came from the
replica's tie of the MP2 gate to Q, whose Metal1 crossed the Metal1 that
tied QB to VDDA along row P.

Fix
---

The replica column carries the straps: VSS on the WLA track and VDDA on the
outer edge of the array, where they couple least to RWL and RBL0. In the
replica the MP2 gate is tied to Q beside the c4 contact and QB to VDDA by a
line straight up from row P. The row lines are drawn in the part both cells
share, so they pass over the replica column again.
