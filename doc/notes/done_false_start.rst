False DONE at the start of an access
====================================

The first version of the reset-on-GO timer lost every access of the low
range at ss 0.85 V 0 C. In the access_low bench the write's DONE rose
1.6 ns after GO_CORE, the sequencer dropped GO at once, and the word line
ended before STOP. Both reads that followed kept their old data, and the
second one never raised STOP.

Cause
-----

The restore margin before DONE (stages D1 and PCH_D) ran from PRE_ON, the
precharge buffer's input. PRE_ON is high at rest and falls only three gates
after GO rises. The first slow stage is held high by GO low, so once GO rose
it started to fall towards the value that PRE_ON still had, and PCH_D passed
a pulse of 0.8 ns to DONE.

Fix
---

The margin now runs from PCH_W, the AND of PCH and WRITE_END. It is low at
rest and stays low until the precharge returns within the access, so the
stage held by GO starts from the value that its input already has. The same
bench (signoff sim of access_low at ss_cold, 0 C) then read both words.
