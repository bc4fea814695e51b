Tie strips beside the read stack and MP2
========================================

The first drawing of the shared-diffusion bit cell failed Magic's DRC on the
implant spacing to a gate: pSD.j at MR1 and MR2 (an nFET within 0.33 um of a
substrate tap) and pSD.i at MP2 (a pFET within 0.33 um of a well tap). Once
the strips had gaps, a short substrate tap at the cell edge failed pSD.k
(0.25 um2 of pSD at least), and in the array the tap contacts of two
neighbouring cells stood 0.175 um apart (Cnt.b).

Cause
-----

Row B sits 0.25 um above the substrate tie strip and MP2 ends 0.27 um under
the well tie strip, because both rows were pushed against the rails to save
height. The old cell kept every gate far from the strips, so whole-width
strips were legal there. The pieces left after the gaps were cut were placed
without looking at the next cell.

Fix
---

The substrate tie is one piece between MR1 and MR2, 0.40 um clear of their
centre lines, and the well tie leaves a 0.95 um gap over MP2. A row of tap
contacts stops 0.17 um before the end of its piece, so contacts of
neighbouring cells stay at least 0.18 um apart. Every row still has both
strips, and ``make rules`` puts the farthest N+ point 1.76 um from a tie.
