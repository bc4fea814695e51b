Trapezoidal integration on the whole macro
==========================================

The whole-macro decks (pattern, access, energy, standby, reset_write and skew) integrate with the trapezoidal rule, at reltol 1e-3 and with KLU. The bit-cell and column decks keep gear, and snm and wm are DC sweeps, on which the method has no effect. Each deck sets its own method after the options that signoff adds, so `[spice] options` in signoff/sram64x4.toml no longer names one.

Comparison
----------

Each bench below was run twice with `signoff sim` on the schematic netlists of this change, once generated with gear and once with trapezoidal integration, with all twelve runs side by side on 8 cores. The access benches ran at tt 27 C and at ss_cold 0 C. The CPU times are inflated by the shared cores, but both methods shared them alike.

=============  ========  ===============  =======  ===========  ======  ==========  ==========
Bench          Corner    Figure           gear     trapezoid    Change  gear cpu_s  trap cpu_s
=============  ========  ===============  =======  ===========  ======  ==========  ==========
access_fast    tt        t_access_ns      2.1671   2.1619       -0.24%  283         213
access_fast    tt        replica_ratio    2.3631   2.3601       -0.13%
access_fast    tt        write_ratio      7.2013   7.2831       +1.14%
access_low     tt        t_access_ns      5.2590   5.2556       -0.06%  285         263
access_low     tt        replica_ratio    3.0528   3.0449       -0.26%
access_low     tt        write_ratio      9.4918   9.4857       -0.06%
access_fast    ss_cold   t_access_ns      3.0520   3.0689       +0.55%  249         219
access_fast    ss_cold   replica_ratio    1.9863   1.9937       +0.37%
access_fast    ss_cold   write_ratio      6.9137   6.9871       +1.06%
access_low     ss_cold   t_access_ns      7.9632   7.9573       -0.07%  315         252
access_low     ss_cold   replica_ratio    2.2482   2.2462       -0.09%
access_low     ss_cold   write_ratio      8.5849   8.6003       +0.18%
energy         tt        e_read_pj        2.2551   2.2546       -0.02%  145         129
standby        ff_hot    i_array_na       306.29   306.29       0       121         118
standby        ff_hot    i_total_na       1323.5   1323.5       0
=============  ========  ===============  =======  ===========  ======  ==========  ==========

Every figure moved by less than 1% except write_ratio in the fast range, which moved by 1.1% at both corners. Its denominator, the time from WL to the flip of the slowest written cell, is about 0.16 ns at tt and 0.25 ns at ss_cold, and the two methods place the flip 1 to 2 ps apart. The row on write_ratio asks for at least 1.2, against 6.9 and more here, so the difference does not bear on it.

An earlier comparison on the pattern benches, with the netlists of the previous release, gave the same failures (0) under both methods and read access within 0.1% (pattern_fast at tt: 1,508 s of CPU under gear and 1,083 s under trapezoidal integration; pattern_low at ss_cold: 2,745 s and 2,053 s).
