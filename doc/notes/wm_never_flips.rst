Write margin of a cell that keeps its data
==========================================

A cell that has not flipped when WLA reaches the supply has no crossing to
measure. The first version of bench/wm.sp printed ``wm_mv = 0`` for it.

Cause
-----

The write_margin row takes mean minus 3 sigma over 40 samples. signoff
refuses a group of samples that all print the same figure, because nothing in
it shows that mismatch acts. A refused row counts as an error and not as a
failure, so a fault that stops every write could never be caught.

The run that showed it was the write-margin bench on a copy of the project
patched with tests/faults/mal_mar_swapped.patch, at every corner. It stopped
with "all 40 samples at tt temp=0 vdd_low=0.85 gave the same".

Fix
---

When the cell keeps its 1, bench/wm.sp holds WLA at the supply and records
the butterfly of the cell in write bias. bench/wm.py then reports minus the
side of the Q = 1 lobe that survives. The figure is continuous through zero,
where the flip just reaches the end of the ramp, and it varies with mismatch.
A cell that flips during the ramp is scored as before, by the supply minus
WLA at the crossing of Q and QB.

With this change the patched cell gives a mean minus 3 sigma between
-169 mV and 48 mV at every corner, and the fault is caught by
spec:write_margin.
