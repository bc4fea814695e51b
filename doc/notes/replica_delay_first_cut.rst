Replica delay of the first cut
==============================

With four slow stages after the replica detector, access_fast at tt gave a replica_ratio of 3.1: STOP came 1.07 ns after the word line, while the slowest real sense output switched 0.34 ns after it. The read access at tt was 2.9 ns, and most of the excess sat between the detector and STOP.

Cause
-----

The stage count came from a column test in which the replica word line rose with the real one. In the whole macro, the mode multiplexer (two NAND levels) and an OAI latch added about 0.3 ns between the delay line and STOP.

Fix
---

The fast range now uses three slow stages, and the low range three more. STOP is set by one complex gate (DF and GO and either the fast mode or the low-range delay) into a NAND latch that GO clears. access_fast then gave replica_ratio 2.25 at tt and 1.90 at ss_cold (0 C), and access_low 2.92 at tt and 2.16 at ss_cold.
