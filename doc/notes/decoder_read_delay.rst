Word-line delay of the row decoder
==================================

The row decoder raises the addressed word line 479 ps after GO at ss 1.08 V
0 C in a read, inside the 0.5 ns that the fast range allows for the decoder.
In a write it holds the word line back until WLA and WLB are up, by at least
125 ps at every corner.

Read and write enable
---------------------

The decoder takes WRITE from the sequencer, with RA and GO. The row gates
see one enable, EN, which is GO and not STOP, and in a write also a delayed
copy of GO (GODLY).

======  ===========================================  ==================
Access  EN rises                                     EN falls
======  ===========================================  ==================
Read    four stages after GO                         at once on GO low
                                                     or STOP high
Write   after GODLY, ten stages after GO             the same
======  ===========================================  ==================

In a read, EN must still wait for the predecode. RA, WRITE and GO leave the
sequencer together, so the predecode has three stages (address complement,
buffer, NOR2) against the four of the enable. The new row's predecode lines
settle about 90 ps before EN at ss 1.08 V. The old row's lines fall through
a single NMOS, two or three stages after RA, and are low well before EN.

In a write, READ (WRITE inverted) falls one stage before GOT rises, so the
short path never opens. GODLY is a NOR2 of the end of the chain and of its
second stage. It therefore falls four stages after GO, and a short GO low
time between two writes cannot leave it high when the next write begins.
With a plain inverter chain and GO low for 0.91 ns at ss 0.85 V, WL rose
1585 ps ahead of WLA and WLB in the second write. The write driver still
needs GO low for 1.3 ns at that corner (see write_end_order.rst).

The rising edge of WL sets the read access, so the enable and the row gate
are skewed toward it (EN driver 12 um over 4 um, row NAND3 with 2.4 um NMOS,
WL driver 6 um over 3 um). The falling edge after STOP is 4 % slower than in
the first version (535 ps against 511 ps at ss 1.08 V).

Measured delays
---------------

The block testbench drives both blocks from kit buffers, loads rows 5 and 10
with 16 bit cells each and the other lines with gate loads and the wire
estimates, and fakes STOP with three kit delay gates. It runs a write, a read
of another row, a write and a read, and takes every time from GO at 50 % at
the block pin to 50 % of the line. The two writes agree within 5 ps and the
two reads within 10 ps. The table gives the later time and the smaller lead.

==================  ======  ========  ========  ==========  ==========
Delay from GO (ps)  tt      ss        ss        ff          ff
                    1.2 V   1.08 V    0.85 V    1.32 V      0.95 V
                    27 C    0 C       0 C       85 C        85 C
==================  ======  ========  ========  ==========  ==========
Read, GO to WL      307     480       1113      225         412
Write, WLA or WLB   514     818       1897      367         672
Write, WL           688     1091      2525      492         898
Lead of WL          173     271       627       125         226
==================  ======  ========  ========  ==========  ==========

The first version took 659 ps, 1043 ps, 2444 ps and 475 ps for a read at
tt, ss 1.08 V, ss 0.85 V and ff 1.32 V, because a read waited as long as a
write.

A second testbench steps the address through rows 0, 1, 3, 0, 4, 12, 15 and
14, so that single address bits change and only one predecode line drops.
The row that was addressed before stays under 7 mV at every corner above
(worst at ff 1.32 V), and every other row stays under 4 mV.

Note that the lead assumes that GO reaches the decoder and the write driver
on one net. Any skew between the two GO inputs comes off the lead.
