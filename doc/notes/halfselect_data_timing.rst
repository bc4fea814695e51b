Half-select bench data during a write
=====================================

Once the half-select bench took STOP and PRE_N from the replica timer, it
reported three and four flips in two samples at ss 0.85 V. Every cell of the
written column lost its data in the second write.

Cause
-----

The bench changed DIN at 11 ns and 25 ns, while GO was still high. With its
own short STOP chain the writes had ended by then. The replica timer's
low-range delay keeps the word line up about 4 ns longer, so DIN changed
inside each write, and WLA and WLB of the written column were high together.

Fix
---

DIN changes at 16 ns, while GO is low between the two writes, as the
sequencer holds DIN through an access. Both samples then gave no flip, with a
smallest margin of 808 mV.
