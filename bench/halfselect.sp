Half-select test of one written column and its row neighbours
.include ../netlist/write_driver.sp
.include ../netlist/read_column.sp
.include ../netlist/replica_timer.sp
.include replica_read.inc
.option method=gear reltol=1e-3

* supplies
VDD VDD 0 {vdd_low}
VDDA VDDA 0 {vdd_low}

* static inputs through kit buffers
* Each buffer input carries 10 fF of wire. Without it, two mismatch samples
* (ff_hot 33, fs_hot 32) stopped with a timestep too small on HIB.
VHI HIS 0 {vdd_low}
RHI HIS HIB 1k
CHIB HIB 0 10f
XBHI HI HIB VDD 0 sg13g2_buf_1
VLO LOS 0 0
RLO LOS LOB 1k
CLOB LOB 0 10f
XBLO LO LOB VDD 0 sg13g2_buf_1

* GO and write data: a write 0 at 4 ns, a write 1 at 18 ns
* DIN changes at 16 ns, while GO is low, since the sequencer holds DIN through
* an access and the replica timer's write at ss 0.85 V outlasts 11 ns.
VGO GOS 0 PULSE(0 {vdd_low} 4n 100p 100p 10n 14n 2)
RGO GOS GOB 1k
CGOB GOB 0 10f
XBGO GO GOB VDD 0 sg13g2_buf_1
VDIN DINS 0 PULSE(0 {vdd_low} 16n 100p 100p 14n 28n 1)
RDIN DINS DINB 1k
CDINB DINB 0 10f
XBDIN DIN DINB VDD 0 sg13g2_buf_1

* STOP and PRE_N from the replica timer, low-voltage range
* The timer ends the word line and returns the precharge after the write driver
* reports its dummy WLA line low, as in the macro.
XTIMER RBL_REP RWL GO HI WRITE_END HI STOP SAE PRE_N DONE VDDA VDD 0 replica_timer
XREP0 0 RBL_REP VDDA 0 replica_read
XREP1 0 RBL_REP VDDA 0 replica_read
XREP2 0 RBL_REP VDDA 0 replica_read
XREP3 0 RBL_REP VDDA 0 replica_read
XREP4 0 RBL_REP VDDA 0 replica_read
XREP5 0 RBL_REP VDDA 0 replica_read
XREP6 0 RBL_REP VDDA 0 replica_read
XREP7 0 RBL_REP VDDA 0 replica_read
XREP8 0 RBL_REP VDDA 0 replica_read
XREP9 0 RBL_REP VDDA 0 replica_read
XREP10 0 RBL_REP VDDA 0 replica_read
XREP11 0 RBL_REP VDDA 0 replica_read
XREP12 0 RBL_REP VDDA 0 replica_read
XREP13 0 RBL_REP VDDA 0 replica_read
XREP14 RWL RBL_REP VDDA 0 replica_read
XREP15 RWL RBL_REP VDDA 0 replica_read
CRBL_REP RBL_REP 0 10.97f

* PRE_N wire and the precharge gates of the twelve columns left out
CPRE_N PRE_N 0 22f
* SAE wire and the eight latch gates it sets
CSAE SAE 0 20.8f

* row decoder, row 10 addressed for a write
XDEC LO HI LO HI GO HI STOP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VVSS0 VVSS1 VVSS2 VVSS3 VVSS4 VVSS5 VVSS6 VVSS7 VVSS8 VVSS9 VVSS10 VVSS11 VVSS12 VVSS13 VVSS14 VVSS15
+ RWL VDDA VDD 0 row_decoder

* write driver, column select 1, data bit 1 toggling
* The control, the four column selects and the four columns of data bit 1, as
* write_driver wires them. The twelve columns of the other bits drive no cell here.
XWCTL GO HI RWL OK GOD VDD 0 write_control
XWS0 GOD HI LO DRVN0 DRV0 ARM0 VDD 0 wd_select
XWS1 GOD HI HI DRVN1 DRV1 ARM1 VDD 0 wd_select
XWS2 GOD HI LO DRVN2 DRV2 ARM2 VDD 0 wd_select
XWS3 GOD HI LO DRVN3 DRV3 ARM3 VDD 0 wd_select
XWD1 DIN DINB1 DINT1 VDD 0 wd_data
XWC4 DRVN0 DRV0 ARM0 OK DINT1 DINB1 WLA4 WLB4 RBL4 VDD 0 wd_column
XWC5 DRVN1 DRV1 ARM1 OK DINT1 DINB1 WLA5 WLB5 RBL5 VDD 0 wd_column
XWC6 DRVN2 DRV2 ARM2 OK DINT1 DINB1 WLA6 WLB6 RBL6 VDD 0 wd_column
XWC7 DRVN3 DRV3 ARM3 OK DINT1 DINB1 WLA7 WLB7 RBL7 VDD 0 wd_column
XWDUM OK DWLA WRITE_END VDD 0 wd_dummy
CDWLA DWLA 0 18.7f
CWRITE_END WRITE_END 0 12f

* gates of the twelve columns left out, three on each select's lines and twelve on OK
* A gate is taken as 1.5 fF per um of width: 2.4 um on DRVN, 2.7 um on DRV, 3 um on ARM and on OK.
CDRVN0 DRVN0 0 10.8f
CDRV0 DRV0 0 12.15f
CARM0 ARM0 0 13.5f
CDRVN1 DRVN1 0 10.8f
CDRV1 DRV1 0 12.15f
CARM1 ARM1 0 13.5f
CDRVN2 DRVN2 0 10.8f
CDRV2 DRV2 0 12.15f
CARM2 ARM2 0 13.5f
CDRVN3 DRVN3 0 10.8f
CDRV3 DRV3 0 12.15f
CARM3 ARM3 0 13.5f
COK OK 0 54f

* written column 5
XC0 WL0 VVSS0 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC1 WL1 VVSS1 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC2 WL2 VVSS2 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC3 WL3 VVSS3 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC4 WL4 VVSS4 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC5 WL5 VVSS5 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC6 WL6 VVSS6 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC7 WL7 VVSS7 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC8 WL8 VVSS8 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC9 WL9 VVSS9 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC10 WL10 VVSS10 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC11 WL11 VVSS11 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC12 WL12 VVSS12 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC13 WL13 VVSS13 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC14 WL14 VVSS14 WLA5 WLB5 RBL5 VDDA 0 bitcell
XC15 WL15 VVSS15 WLA5 WLB5 RBL5 VDDA 0 bitcell

* row neighbours in row 10
XN4 WL10 VVSS10 WLA4 WLB4 RBL4 VDDA 0 bitcell
XN6 WL10 VVSS10 WLA6 WLB6 RBL6 VDDA 0 bitcell
XN7 WL10 VVSS10 WLA7 WLB7 RBL7 VDDA 0 bitcell

* RBL precharge, sense and drawn wire, as read_column draws each column
XS5 RBL5 PRE_N SO5 VDDA VDD 0 rbl_sense
CRBL5 RBL5 0 11.34f
XS4 RBL4 PRE_N SO4 VDDA VDD 0 rbl_sense
CRBL4 RBL4 0 11.34f
XS6 RBL6 PRE_N SO6 VDDA VDD 0 rbl_sense
CRBL6 RBL6 0 11.34f
XS7 RBL7 PRE_N SO7 VDDA VDD 0 rbl_sense
CRBL7 RBL7 0 11.34f

* gates of the 12 cells of row 10 that are left out, and word-line wire
XLWN 0 WL10 0 0 sg13_lv_nmos w=3.6u l=0.13u
XLWP VDDA WL10 VDDA VDDA sg13_lv_pmos w=1.8u l=0.13u
CWL0 WL0 0 20.75f
CVV0 VVSS0 0 10.54f
CWL1 WL1 0 20.75f
CVV1 VVSS1 0 10.54f
CWL2 WL2 0 20.75f
CVV2 VVSS2 0 10.54f
CWL3 WL3 0 20.75f
CVV3 VVSS3 0 10.54f
CWL4 WL4 0 20.75f
CVV4 VVSS4 0 10.54f
CWL5 WL5 0 20.75f
CVV5 VVSS5 0 10.54f
CWL6 WL6 0 20.75f
CVV6 VVSS6 0 10.54f
CWL7 WL7 0 20.75f
CVV7 VVSS7 0 10.54f
CWL8 WL8 0 20.75f
CVV8 VVSS8 0 10.54f
CWL9 WL9 0 20.75f
CVV9 VVSS9 0 10.54f
CWL10 WL10 0 20.75f
CVV10 VVSS10 0 10.54f
CWL11 WL11 0 20.75f
CVV11 VVSS11 0 10.54f
CWL12 WL12 0 20.75f
CVV12 VVSS12 0 10.54f
CWL13 WL13 0 20.75f
CVV13 VVSS13 0 10.54f
CWL14 WL14 0 20.75f
CVV14 VVSS14 0 10.54f
CWL15 WL15 0 20.75f
CVV15 VVSS15 0 10.54f

* replica column load: the gates of the idle replica cells and RWL wire
XLRWL 0 RWL 0 0 sg13_lv_nmos w=4.2u l=0.13u
CRWL RWL 0 8.62f

* column lines: the drawn wire of the extracted array, and on the neighbours'
* lines also the MAL and MP1 gates of their 15 other cells
CWLA4 WLA4 0 25.5f
CWLB4 WLB4 0 24.6f
CWLA5 WLA5 0 18.7f
CWLB5 WLB5 0 17.8f
CWLA6 WLA6 0 25.5f
CWLB6 WLB6 0 24.6f
CWLA7 WLA7 0 25.5f
CWLB7 WLB7 0 24.6f

* preload, with every X node discharged as an earlier access of its row leaves it
* (the deepest charge sharing when WLA or WLB opens)
.ic v(xc0.q)=0 v(xc0.qb)={vdd_low} v(xc0.x)=0 v(xc1.q)={vdd_low} v(xc1.qb)=0 v(xc1.x)=0 v(xc2.q)=0 v(xc2.qb)={vdd_low} v(xc2.x)=0
.ic v(xc3.q)={vdd_low} v(xc3.qb)=0 v(xc3.x)=0 v(xc4.q)=0 v(xc4.qb)={vdd_low} v(xc4.x)=0 v(xc5.q)={vdd_low} v(xc5.qb)=0 v(xc5.x)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd_low} v(xc6.x)=0 v(xc7.q)={vdd_low} v(xc7.qb)=0 v(xc7.x)=0 v(xc8.q)=0 v(xc8.qb)={vdd_low} v(xc8.x)=0
.ic v(xc9.q)={vdd_low} v(xc9.qb)=0 v(xc9.x)=0 v(xc10.q)={vdd_low} v(xc10.qb)=0 v(xc10.x)=0 v(xc11.q)={vdd_low} v(xc11.qb)=0 v(xc11.x)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd_low} v(xc12.x)=0 v(xc13.q)={vdd_low} v(xc13.qb)=0 v(xc13.x)=0 v(xc14.q)=0 v(xc14.qb)={vdd_low} v(xc14.x)=0
.ic v(xc15.q)={vdd_low} v(xc15.qb)=0 v(xc15.x)=0 v(xn4.q)={vdd_low} v(xn4.qb)=0 v(xn4.x)=0 v(xn6.q)=0 v(xn6.qb)={vdd_low} v(xn6.x)=0
.ic v(xn7.q)={vdd_low} v(xn7.qb)=0 v(xn7.x)=0

.tran 20p 32n 0 200p
.save v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb) v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb) v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb) v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb) v(xn4.q) v(xn4.qb) v(xn6.q) v(xn6.qb) v(xn7.q) v(xn7.qb)

.control
run
shell sh $ROOT/bench/cpu_seconds.sh

* check the state of every cell before the first write and after each write
let flips = 0
let margin = 10
let win0 = (time ge 2.5e-9) * (time le 3.5e-9)
let win1 = (time ge 16.5e-9) * (time le 17.5e-9)
let win2 = (time ge 30.5e-9) * (time le 31.5e-9)
let d = -(v(xc0.q) - v(xc0.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = (v(xc1.q) - v(xc1.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = -(v(xc2.q) - v(xc2.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = (v(xc3.q) - v(xc3.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = -(v(xc4.q) - v(xc4.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = (v(xc5.q) - v(xc5.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = -(v(xc6.q) - v(xc6.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = (v(xc7.q) - v(xc7.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = -(v(xc8.q) - v(xc8.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = (v(xc9.q) - v(xc9.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = (v(xc10.q) - v(xc10.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 gt 0) + (after1 lt 0) gt 0)
let d = (v(xc11.q) - v(xc11.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = -(v(xc12.q) - v(xc12.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = (v(xc13.q) - v(xc13.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = -(v(xc14.q) - v(xc14.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = (v(xc15.q) - v(xc15.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = (v(xn4.q) - v(xn4.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = -(v(xn6.q) - v(xn6.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)
let d = (v(xn7.q) - v(xn7.qb))
let hold = vecmax(d - 10 * (1 - win0))
let after0 = vecmax(d - 10 * (1 - win1))
let after1 = vecmax(d - 10 * (1 - win2))
let flips = flips + (hold lt 0) + ((after0 lt 0) + (after1 lt 0) gt 0)
let margin = margin + (vecmin(d) - margin) * (vecmin(d) lt margin)

let min_margin_mv = 1000 * margin
echo "flips = $&flips"
echo "min_margin_mv = $&min_margin_mv"
.endc

.end
