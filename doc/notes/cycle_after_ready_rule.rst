Fast-range cycle after the ready rule
=====================================

With DONE held high until the replica timer is at rest and GO delayed at the core, access_fast at ss_cold, 1.08 V and 85 C lost its second access at the 8 ns clock of the benches: Q never rose for the read of row 0 (signoff sim on the schematic). The write before it and the read after it were correct.

Cause
-----

A write ends with the word line, then WLA and WLB, then the RBL drive and the precharge, and only then DONE. DONE now falls after the SAE and precharge chains have reset, five long-channel stages and three gates after GO falls, and GO itself falls only after DONE has crossed into the sequencer. At ss and 85 C these add up to more than 8 ns from the write's CLK edge, so the sequencer was still busy at the next edge and ignored it, as it must.

Fix
---

The benches run the fast range at 10 ns and the low-voltage range at 30 ns. The minimum period is not characterised yet. It is to be bisected at ss_cold on the extracted array and published with its margin.
