Low-range clock period after the write-end repair
=================================================

With the write ended by logic, the write's DONE fell later than before, and
the low range could not keep its 22 ns period. The ready margin (the period,
less the write's DONE fall after its CLK edge, less the sequencer's window
after that fall) must be a tenth of the period at every corner, and ss_cold at
0 C binds.

Cause
-----

The precharge now waits for the dummy WLA line to fall at the far row. Before,
it returned a little ahead of the fall of WLA and WLB; now it returns 1.2 ns
after the written lines reach a tenth of the supply at ss 0.85 V 0 C, and 3.1
ns after the word line falls. That took back what the faster rest after GO had
won. Each step
below was measured with signoff sim of access_fast and access_low at ss_cold,
0 and 85 C, on the schematic periphery and the extracted array, except the
first row, which is the design review's, and the last, which is CI's.

===============================================  ===============  ===============
Step                                             Fast, 85 C (ns)  Low, 0 C (ns)
===============================================  ===============  ===============
Before the repairs (design review R22)           9.00             19.76
Slow stages reset on GO, precharge on WRITE_END  8.27             19.68
A write skips the low range's extra delay        8.25             18.27
DONE as one NAND4 cleared by GO                  7.91             17.59
Faster WRITE_END sense and precharge gate        7.91             17.52
First redrawn bit cell                           7.78             17.36
Final redrawn array (CI run of commit 2c3cd16)   7.73             17.10
===============================================  ===============  ===============

The figures are the write's DONE fall after its CLK edge. With the windows of
1.017 ns and 2.969 ns, the final array keeps 1.25 ns at 10 ns in the fast
range, and 1.93 ns at 22 ns in the low range, short of 2.2 ns.

Fix
---

The low range is published at 23 ns, which the ready margin allows with 2.93
ns at ss_cold, 0 C (CI run of commit 2c3cd16). ``make cycle`` measured 20.5 ns
as the low range's minimum (doc/timing.rst). The fast range keeps 10 ns. The word line of a write is
still long (write ratio 4.6 at ss_cold in the low range), but a shorter write
pulse than the fast range's delay would need a timer chain of its own.
