* Row decoder and word-line drivers

* Row gate and word-line driver, shared by the 16 rows and RWL
* A WL carries 16 cells, 19 fF of drawn wire and the VVSS driver gates, about 50 fF.
* The gate and driver are skewed toward the rising WL, which sets the read
* access. EN is next to the output because it arrives last. PA and PB change
* only while EN is low, so their pull-ups are small. The 1.6 um stack drives
* the 9 um driver gate; a wider one mostly loads EN, which 17 rows share.
.subckt rd_wl EN PA PB WL VDD VSS
XPA WLN EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPB WLN PA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPC WLN PB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNA WLN EN S1 VSS sg13_lv_nmos w=1.6u l=0.13u
XNB S1 PA S2 VSS sg13_lv_nmos w=1.6u l=0.13u
XNC S2 PB VSS VSS sg13_lv_nmos w=1.6u l=0.13u
XPW WL WLN VDD VDD sg13_lv_pmos w=6u l=0.13u
XNW WL WLN VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends rd_wl

* One row: word line and VVSS driver over the shared footer
* The 8 um pull-down and the 20 um footer, about 120 ohm in series, carry the
* read current of 16 cells. A wider pair cost read energy on the footer gate
* and the word line. The higher VVSS slows only the real read buffers, because
* the replica cells read to VSS, so it comes out of replica_ratio, which the
* mismatch bench holds at 1.2 with all 16 cells reading. Draw it as 1 um
* fingers, because a wide single finger leaks three times as much per micron.
* The 1 um pull-up on VDDA restores VVSS during the precharge.
.subckt rd_row EN PA PB WL VVSS FOOT VDDA VDD VSS
XWL EN PA PB WL VDD VSS rd_wl
XPV VVSS WL VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNV VVSS WL FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=8
.ends rd_row

* Enable, footer gate and write delay, shared by the 16 rows and RWL
.subckt row_control GO WRITE STOP EN FOOT VDD VSS

* GO, STOP and WRITE inputs
* one small gate on each input keeps the sequencer buffer edge fast
XPGON GON GO VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNGON GON GO VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPGOT GOT GON VDD VDD sg13_lv_pmos w=3u l=0.13u
XNGOT GOT GON VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPSTOPN STOPN STOP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNSTOPN STOPN STOP VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPREAD READ WRITE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNREAD READ WRITE VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* footer gate, on for the whole access
* Take it from D1 to keep GOT light. Two stages are sized for the 20 um gate.
XPFGN FOOTGN D1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNFGN FOOTGN D1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPFG FOOTG FOOTGN VDD VDD sg13_lv_pmos w=3u l=0.13u
XNFG FOOTG FOOTGN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XNF FOOT FOOTG VSS VSS sg13_lv_nmos w=20u l=0.13u ng=20

* write delay
* Eight minimum inverters and a NOR2 set WL at least 100 ps after WLA and WLB
* at ff 1.32 V 85 C. They track the write driver across corners because both
* are plain gate chains. The NOR2 also takes D2, so GODLY falls four stages
* after GO and a short GO low time cannot leave it high into the next write.
XPD1 D1 GON VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND1 D1 GON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2 D2 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND2 D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD3 D3 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND3 D3 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD4 D4 D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND4 D4 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD5 D5 D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND5 D5 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD6 D6 D5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND6 D6 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD7 D7 D6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND7 D7 D6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD8 D8 D7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND8 D8 D7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD9A GODLY D8 D9 VDD sg13_lv_pmos w=1.2u l=0.13u
XPD9B D9 D2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XND9A GODLY D8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XND9B GODLY D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* enable, GO and not STOP, and in a write also the delayed GO
* In a read EN rises four stages after GO, one more than the predecode needs.
* READ falls one stage ahead of GOT, so a write never opens the read path.
* EN drives 17 row gates and is skewed toward its rising edge. The 3 um
* pull-ups end WL at once on GO low or STOP high.
XPENA ENN GOT VDD VDD sg13_lv_pmos w=3u l=0.13u
XPENB ENN STOPN VDD VDD sg13_lv_pmos w=3u l=0.13u
XPENC ENN READ ENP VDD sg13_lv_pmos w=2.0u l=0.13u
XPEND ENP GODLY VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNENA ENN GOT ENS VSS sg13_lv_nmos w=4u l=0.13u
XNENB ENS STOPN ENT VSS sg13_lv_nmos w=4u l=0.13u
XNENC ENT READ VSS VSS sg13_lv_nmos w=4u l=0.13u
XNEND ENT GODLY VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPEN EN ENN VDD VDD sg13_lv_pmos w=8u l=0.13u
XNEN EN ENN VSS VSS sg13_lv_nmos w=2.7u l=0.13u
.ends row_control


.subckt row_decoder RA0 RA1 RA2 RA3 GO WRITE STOP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15
+ RWL VDDA VDD VSS

* address complement and true
* each drives two predecode gates and keeps the kit buffer load at 3 um
XPRAB0 RAB0 RA0 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNRAB0 RAB0 RA0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRAT0 RAT0 RAB0 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNRAT0 RAT0 RAB0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRAB1 RAB1 RA1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNRAB1 RAB1 RA1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRAT1 RAT1 RAB1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNRAT1 RAT1 RAB1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRAB2 RAB2 RA2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNRAB2 RAB2 RA2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRAT2 RAT2 RAB2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNRAT2 RAT2 RAB2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRAB3 RAB3 RA3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNRAB3 RAB3 RA3 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRAT3 RAT3 RAB3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNRAT3 RAT3 RAB3 VSS VSS sg13_lv_nmos w=1u l=0.13u

* predecode NOR2, PA from RA1 RA0 and PB from RA3 RA2
* A NOR output falls through one NMOS, so the old row is released early.
* The series 3 um pull-ups drive four row gates and settle the new row
* 90 ps ahead of EN at ss 1.08 V.
XPPA0A PA0S RAT1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XPPA0B PA0 RAT0 PA0S VDD sg13_lv_pmos w=3u l=0.13u
XNPA0A PA0 RAT1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNPA0B PA0 RAT0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPA1A PA1S RAT1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XPPA1B PA1 RAB0 PA1S VDD sg13_lv_pmos w=3u l=0.13u
XNPA1A PA1 RAT1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNPA1B PA1 RAB0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPA2A PA2S RAB1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XPPA2B PA2 RAT0 PA2S VDD sg13_lv_pmos w=3u l=0.13u
XNPA2A PA2 RAB1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNPA2B PA2 RAT0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPA3A PA3S RAB1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XPPA3B PA3 RAB0 PA3S VDD sg13_lv_pmos w=3u l=0.13u
XNPA3A PA3 RAB1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNPA3B PA3 RAB0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPB0A PB0S RAT3 VDD VDD sg13_lv_pmos w=3u l=0.13u
XPPB0B PB0 RAT2 PB0S VDD sg13_lv_pmos w=3u l=0.13u
XNPB0A PB0 RAT3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNPB0B PB0 RAT2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPB1A PB1S RAT3 VDD VDD sg13_lv_pmos w=3u l=0.13u
XPPB1B PB1 RAB2 PB1S VDD sg13_lv_pmos w=3u l=0.13u
XNPB1A PB1 RAT3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNPB1B PB1 RAB2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPB2A PB2S RAB3 VDD VDD sg13_lv_pmos w=3u l=0.13u
XPPB2B PB2 RAT2 PB2S VDD sg13_lv_pmos w=3u l=0.13u
XNPB2A PB2 RAB3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNPB2B PB2 RAT2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPPB3A PB3S RAB3 VDD VDD sg13_lv_pmos w=3u l=0.13u
XPPB3B PB3 RAB2 PB3S VDD sg13_lv_pmos w=3u l=0.13u
XNPB3A PB3 RAB3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNPB3B PB3 RAB2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* GO, STOP and WRITE gating, footer and enable
Xcontrol GO WRITE STOP EN FOOT VDD VSS row_control

* rows, row r = 4 * PB + PA
X0 EN PA0 PB0 WL0 VVSS0 FOOT VDDA VDD VSS rd_row
X1 EN PA1 PB0 WL1 VVSS1 FOOT VDDA VDD VSS rd_row
X2 EN PA2 PB0 WL2 VVSS2 FOOT VDDA VDD VSS rd_row
X3 EN PA3 PB0 WL3 VVSS3 FOOT VDDA VDD VSS rd_row
X4 EN PA0 PB1 WL4 VVSS4 FOOT VDDA VDD VSS rd_row
X5 EN PA1 PB1 WL5 VVSS5 FOOT VDDA VDD VSS rd_row
X6 EN PA2 PB1 WL6 VVSS6 FOOT VDDA VDD VSS rd_row
X7 EN PA3 PB1 WL7 VVSS7 FOOT VDDA VDD VSS rd_row
X8 EN PA0 PB2 WL8 VVSS8 FOOT VDDA VDD VSS rd_row
X9 EN PA1 PB2 WL9 VVSS9 FOOT VDDA VDD VSS rd_row
X10 EN PA2 PB2 WL10 VVSS10 FOOT VDDA VDD VSS rd_row
X11 EN PA3 PB2 WL11 VVSS11 FOOT VDDA VDD VSS rd_row
X12 EN PA0 PB3 WL12 VVSS12 FOOT VDDA VDD VSS rd_row
X13 EN PA1 PB3 WL13 VVSS13 FOOT VDDA VDD VSS rd_row
X14 EN PA2 PB3 WL14 VVSS14 FOOT VDDA VDD VSS rd_row
X15 EN PA3 PB3 WL15 VVSS15 FOOT VDDA VDD VSS rd_row

* replica word line, the gate and driver of a row with its address inputs tied high
XR EN VDD VDD RWL VDD VSS rd_wl

.ends row_decoder
