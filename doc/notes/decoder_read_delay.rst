Word-line delay of the row decoder
==================================

The row decoder raises a word line 1.04 ns after GO at ss 1.08 V 0 C, and
2.44 ns at ss 0.85 V 0 C. The read budget allows 0.5 ns and 3 ns for the
decoder, including the WL driver. The low range is inside its budget and the
fast range is not.

Cause
-----

The decoder has no WRITE input, so a read waits as long as a write. In a
write the word line must rise at least 100 ps after WLA and WLB at every
corner, and WLA and WLB in turn wait for the RBL drive to settle. The write
driver needs eight gate stages from GO to WLA: two to let WRITE, COL and DIN
settle, two to turn the drive on, two to let RBL settle and two for the
column gate and driver. The decoder then pads its enable with nine
inverters so that the lead is about 110 ps at ff 1.32 V 85 C.

Both paths are plain static gates, and a gate at ss 1.08 V 0 C is 2.2 times
slower than at ff 1.32 V 85 C. A minimum inverter with a fanout of four
takes 126 ps at ss 1.08 V 0 C and 58 ps at ff 1.32 V 85 C, so the 0.5 ns
budget is four such delays, fewer than the predecode, enable and WL driver
need even without the write lead. The 100 ps lead at ff therefore costs
230 ps at ss, on top of the 813 ps that the write path takes.

The first cut had ten stages in the write path and a lead of only 44 ps
at tt, with a read delay of 600 ps at tt. Merging the drive release into
the GO delay gate and moving OK into the column gates gave the present eight.

The block testbench in the table below showed it. It drives both blocks from
kit buffers, loads rows 5 and 10 with 16 bit cells each and the other lines
with lumped gate loads and the wire estimates, and fakes STOP with three kit
delay gates.

======================  ======  ======  ==========  ==========
Delay from GO (ps)       tt      ff      ss 1.08 V   ss 0.85 V
======================  ======  ======  ==========  ==========
RBL at 90 % of swing     354     256     558         1282
WLA or WLB at 50 %       511     362     813         1889
WL at 50 %               658     473     1044        2447
Lead of WL over WLA      147     109     230         558
======================  ======  ======  ==========  ==========

The tt column is at 1.2 V and 27 C, the ff column at 1.32 V and 85 C, and
both ss columns at 0 C. A read gives the same WL delay within 2 ps.

Status
------

Open. The fast-range budget can be approached only if the decoder knows
whether the access is a write, so that only writes wait for the write driver. A read
would then need about five stages from GO to WL, about 0.5 ns to 0.6 ns at
ss 1.08 V by the stage delays above (an estimate, not simulated). This changes
the ports of the decoder and is not done here.

Note that the lead of 109 ps at ff assumes that GO reaches the decoder and
the write driver on one net. Any skew between the two GO inputs comes off
the lead.
