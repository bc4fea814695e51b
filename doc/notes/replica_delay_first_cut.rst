Replica delay of the first cut
==============================

With four slow stages after the replica detector, a hand run of the access_fast deck on the schematic at tt gave a replica_ratio of 3.1: STOP came 1.07 ns after the word line, while the slowest real sense output switched 0.34 ns after it. The read access at tt was 2.9 ns, and most of the excess sat between the detector and STOP.

Cause
-----

The stage count came from a column test in which the replica word line rose with the real one. In the whole macro, the mode multiplexer (two NAND levels) and an OAI latch added about 0.3 ns between the delay line and STOP.

Fix
---

The fast range now uses three slow stages, and the low range three more. STOP is set by one complex gate (DF and GO and either the fast mode or the low-range delay) into a NAND latch that GO clears. Hand runs of the same decks on the schematic, with the first-cut row decoder, then gave replica_ratio 2.25 at tt and 1.90 at ss_cold (0 C) for access_fast, and 2.92 and 2.16 for access_low. The CI run of commit 1b757a4 gave 1.99 to 2.61 (fast) and 2.24 to 3.91 (low) over every corner.
