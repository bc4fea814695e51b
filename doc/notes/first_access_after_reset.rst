First access after reset
========================

In the first whole-macro run of access_fast the write was never made: the word line of row 15 rose only for the reads, and the flip of the written cells was never measured.

Cause
-----

The sequencer clears its address and data registers only at the second CLK edge of a reset, and accepts an access only at the third CLK edge after RST_N rises, so that a reset in the middle of a write cannot move the address under a live word line. The bench released RST_N after one edge and placed the write at the first edge after the release, where the sequencer ignores EN. The bench's clock also rose at time 0, half a period earlier than its inputs assumed.

Fix
---

The benches hold RST_N low over two CLK edges, start the clock with a half-period delay, and place the first access at the fifth edge, the third after the release. The README states the reset rule for users of the macro.
