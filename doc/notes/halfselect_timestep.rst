Half-select runs that stopped early
===================================

Symptom
-------

In the CI run of commit 71ab819, 198 of the 200 halfselect runs gave 0 flips, and two gave 19 (ff_hot sample 33 and fs_hot sample 32), so the row halfselect_flips was not measured and CI failed. Both logs end the transient with "Timestep too small" at 25.7 ns, with the trouble on node HIB, the input of the kit buffer that drives a static high. The bench then judged the third window (30.5 to 31.5 ns) on a waveform that had stopped before it, and counted every cell in it as flipped.

Cause
-----

HIB is a static node fed from a DC source through 1 kohm, with no capacitance but the buffer's gate. The split of the row decoder's and write driver's control devices into row_control and write_control, and the trim of the decoder, changed the device list, so the mismatch samples drew other values, and two of them met a step that gear integration could not take on that bare node. The same error on a bare buffer input was seen in the mismatch bench's draft (doc/notes/replica_margin_bench.rst).

Fix
---

Each buffer input in bench/halfselect.sp carries 10 fF of wire, as the whole-macro benches' inputs do through their port buffers. The circuit under test is unchanged.
