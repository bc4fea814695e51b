Write-margin ramp rate
======================

The write margin is read from a WLA ramp, and the ramp must be slow enough for
the cell to follow it as if it were a DC sweep. With a ramp of 1 us the margin
came out far too low at the slow corners.

Cause
-----

Near the flip, MAL is barely on and discharges Q with a subthreshold current.
At ss_cold the cell therefore lags the ramp, and Q crosses QB only after WLA
has risen well past the static trip point.

The run that showed it was ``signoff sim signoff/sram64x4.toml wm`` at
ss_cold, 0 C, sample 19. The same sample was then rerun with longer ramps and
compared with a DC sweep of WLA from the stored 1:

============  ==========
WLA ramp      wm_mv
============  ==========
1 us          335.1
10 us         383.9
100 us        400.9
1 ms          403.8
DC sweep      404.3
============  ==========

Fix
---

bench/wm.sp ramps WLA over 1 ms and limits the time step to 1 us, so a run
still takes about a thousand time points. The result lies within 1 mV of the
DC sweep at the slowest corner.
