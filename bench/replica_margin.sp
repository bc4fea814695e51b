Replica margin of one column and the replica column
.include ../netlist/row_decoder.sp
.include ../netlist/write_driver.sp
.include ../netlist/read_column.sp
.option method=gear reltol=1e-3

* step the supplies to the low range while GO is low
VDD VDD 0 PWL(0 {vdd} 32n {vdd} 33n {vdd_low})
VDDA VDDA 0 PWL(0 {vdd} 32n {vdd} 33n {vdd_low})

* drive GO, with WRITE and DIN changing at its rise as the sequencer does
* Each source reaches its kit buffer through 1 kohm and 10 fF. Without the 10 fF, one
* sf_cold sample stopped with a timestep too small on the buffer input.
VGO GO_SOURCE 0 PWL(0 0
+ 2n 0 2.1n {vdd} 8.5n {vdd} 8.6n 0
+ 12n 0 12.1n {vdd} 18.5n {vdd} 18.6n 0
+ 22n 0 22.1n {vdd} 28.5n {vdd} 28.6n 0
+ 41n 0 41.1n {vdd_low} 57n {vdd_low} 57.1n 0
+ 65n 0 65.1n {vdd_low} 81n {vdd_low} 81.1n 0
+ 89n 0 89.1n {vdd_low} 105n {vdd_low} 105.1n 0)
RGO GO_SOURCE GO_IN 1k
CGO_IN GO_IN 0 10f
XBGO GO GO_IN VDD 0 sg13g2_buf_1

* drive WRITE
VWRITE WRITE_SOURCE 0 PWL(0 {vdd}
+ 12n {vdd} 12.1n 0 22n 0 22.1n {vdd}
+ 32n {vdd} 33n {vdd_low} 65n {vdd_low} 65.1n 0
+ 89n 0 89.1n {vdd_low})
RWRITE WRITE_SOURCE WRITE_IN 1k
CWRITE_IN WRITE_IN 0 10f
XBWRITE WRITE WRITE_IN VDD 0 sg13g2_buf_1

* drive DIN, 0 for the first write and 1 for the second
VDIN DIN_SOURCE 0 PWL(0 0
+ 22n 0 22.1n {vdd} 32n {vdd} 33n {vdd_low}
+ 41n {vdd_low} 41.1n 0 89n 0 89.1n {vdd_low})
RDIN DIN_SOURCE DIN_IN 1k
CDIN_IN DIN_IN 0 10f
XBDIN DIN DIN_IN VDD 0 sg13g2_buf_1

* hold the column select
VCOL COL_SOURCE 0 PWL(0 {vdd}
+ 32n {vdd} 33n {vdd_low})
RCOL COL_SOURCE COL_IN 1k
CCOL_IN COL_IN 0 10f
XBCOL COL COL_IN VDD 0 sg13g2_buf_1

* raise MODE_LOW with the supply step
VMODE_LOW MODE_LOW_SOURCE 0 PWL(0 0
+ 32n 0 33n {vdd_low})
RMODE_LOW MODE_LOW_SOURCE MODE_LOW_IN 1k
CMODE_LOW_IN MODE_LOW_IN 0 10f
XBMODE_LOW MODE_LOW MODE_LOW_IN VDD 0 sg13g2_buf_1

* copy the enable, footer and write delay of row_decoder.sp
* The decoder file has no subcircuit for them, so keep these lines in step with it.
.subckt row_control GO WRITE STOP EN FOOT VDD VSS
XPGON GON GO VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNGON GON GO VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPGOT GOT GON VDD VDD sg13_lv_pmos w=3u l=0.13u
XNGOT GOT GON VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPSTOPN STOPN STOP VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNSTOPN STOPN STOP VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XPREAD READ WRITE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNREAD READ WRITE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPFGN FOOTGN D1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNFGN FOOTGN D1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPFG FOOTG FOOTGN VDD VDD sg13_lv_pmos w=4u l=0.13u
XNFG FOOTG FOOTGN VSS VSS sg13_lv_nmos w=2u l=0.13u
XNF FOOT FOOTG VSS VSS sg13_lv_nmos w=30u l=0.13u ng=30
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
XPENA ENN GOT VDD VDD sg13_lv_pmos w=3u l=0.13u
XPENB ENN STOPN VDD VDD sg13_lv_pmos w=3u l=0.13u
XPENC ENN READ ENP VDD sg13_lv_pmos w=2.0u l=0.13u
XPEND ENP GODLY VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNENA ENN GOT ENS VSS sg13_lv_nmos w=4u l=0.13u
XNENB ENS STOPN ENT VSS sg13_lv_nmos w=4u l=0.13u
XNENC ENT READ VSS VSS sg13_lv_nmos w=4u l=0.13u
XNEND ENT GODLY VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XPEN EN ENN VDD VDD sg13_lv_pmos w=12u l=0.13u
XNEN EN ENN VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends row_control

* copy the GO, OK, GOD and release gating of write_driver.sp
* The driver file has no subcircuit for them, so keep these lines in step with it.
.subckt write_control GO RWL OK GOD VDD VSS
XPGON GON GO VDD VDD sg13_lv_pmos w=2u l=0.13u
XNGON GON GO VSS VSS sg13_lv_nmos w=1u l=0.13u
XPGD1 GD1 GON VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNGD1 GD1 GON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPGD2 GOND GD1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNGD2 GOND GD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPOKA OKN GO VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPOKB OKN ENDN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XNOKA OKN GO OKS VSS sg13_lv_nmos w=1.5u l=0.13u
XNOKB OKS ENDN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPOK OK OKN VDD VDD sg13_lv_pmos w=6u l=0.13u
XNOK OK OKN VSS VSS sg13_lv_nmos w=3u l=0.13u
XPGDA GOD GON GDP VDD sg13_lv_pmos w=5u l=0.13u
XPGDB GOD GOND GDP VDD sg13_lv_pmos w=5u l=0.13u
XPGDC GDP ENDD VDD VDD sg13_lv_pmos w=5u l=0.13u
XNGDA GOD GON GDN VSS sg13_lv_nmos w=2u l=0.13u
XNGDB GDN GOND VSS VSS sg13_lv_nmos w=2u l=0.13u
XNGDC GOD ENDD VSS VSS sg13_lv_nmos w=1u l=0.13u
XPSETA SEEN SEENN SETS VDD sg13_lv_pmos w=0.8u l=0.13u
XPSETB SETS GOND VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNSETA SEEN SEENN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNSETB SEEN GOND VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPCLRA SEENN SEEN CLRS VDD sg13_lv_pmos w=0.8u l=0.13u
XPCLRB CLRS RWL VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNCLRA SEENN SEEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNCLRB SEENN RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPRWLN RWLN RWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNRWLN RWLN RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPENDA ENDN RWLN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPENDB ENDN SEEN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNENDA ENDN RWLN ENDS VSS sg13_lv_nmos w=0.8u l=0.13u
XNENDB ENDS SEEN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPED1 ED1 ENDN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNED1 ED1 ENDN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPED2 ED2 ED1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNED2 ED2 ED1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPED3 ED3 ED2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNED3 ED3 ED2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPED4 ED4 ED3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNED4 ED4 ED3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPED5 ENDD ED4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNED5 ENDD ED4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends write_control

* delay the rise of GO into the blocks
XGO GO GO_CORE VDD 0 go_delay

* drive row 15 and RWL
XROW GO_CORE WRITE STOP EN FOOT VDD 0 row_control
XWL15 EN VDD VDD WL15 VVSS15 FOOT VDDA VDD 0 rd_row
XRWL EN VDD VDD RWL VDD 0 rd_wl

* load EN and FOOT with the 15 rows left out
* Their row gates take 3.6 um each on EN and their idle VVSS pull-downs leak into FOOT.
CEN EN 0 81f
XIDLE VDDA 0 FOOT 0 sg13_lv_nmos w=180u l=0.13u ng=180

* place the real column, rows 0 to 14 idle
XC0 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC1 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC2 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC3 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC4 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC5 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC6 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC7 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC8 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC9 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC10 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC11 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC12 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC13 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC14 0 VDDA WLA WLB RBL VDDA 0 bitcell
XC15 WL15 VVSS15 WLA WLB RBL VDDA 0 bitcell

* place the replica column, rows 14 and 15 active
XREP0 0 RBL_REP VDDA 0 bitcell_replica
XREP1 0 RBL_REP VDDA 0 bitcell_replica
XREP2 0 RBL_REP VDDA 0 bitcell_replica
XREP3 0 RBL_REP VDDA 0 bitcell_replica
XREP4 0 RBL_REP VDDA 0 bitcell_replica
XREP5 0 RBL_REP VDDA 0 bitcell_replica
XREP6 0 RBL_REP VDDA 0 bitcell_replica
XREP7 0 RBL_REP VDDA 0 bitcell_replica
XREP8 0 RBL_REP VDDA 0 bitcell_replica
XREP9 0 RBL_REP VDDA 0 bitcell_replica
XREP10 0 RBL_REP VDDA 0 bitcell_replica
XREP11 0 RBL_REP VDDA 0 bitcell_replica
XREP12 0 RBL_REP VDDA 0 bitcell_replica
XREP13 0 RBL_REP VDDA 0 bitcell_replica
XREP14 RWL RBL_REP VDDA 0 bitcell_replica
XREP15 RWL RBL_REP VDDA 0 bitcell_replica

* load VVSS15 with the other 15 cells of row 15, all reading
* One 15-finger stack stands for their read buffers. Its RBL carries 15 columns
* of 20 fF each (14 fF of cells, precharge, sense and write driver at tt, 6.4 fF of wire).
XMR1_ROW RBL_ROW VDDA X_ROW 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XMR2_ROW X_ROW WL15 VVSS15 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XPRE_ROW RBL_ROW PRE_N VDDA VDDA sg13_lv_pmos w=9u l=0.13u
CRBL_ROW RBL_ROW 0 300f

* load WL15 with their MP2 gates
XLWP VDDA WL15 VDDA VDDA sg13_lv_pmos w=2.25u l=0.13u

* build the write-driver slice
XWC GO_CORE RWL OK GOD VDD 0 write_control
XSEL GOD WRITE COL DRVN DRV ARM VDD 0 wd_select
XDAT DIN DINB DINT VDD 0 wd_data
XCOL DRVN DRV ARM OK DINT DINB WLA WLB RBL VDD 0 wd_column

* load the slice with the gates of the 15 columns, 3 selects and 3 data bits left out
* A gate is taken as 1.5 fF per um of width.
COK OK 0 67.5f
CGOD GOD 0 19f
CARM ARM 0 13.5f
CDRV DRV 0 12f
CDRVN DRVN 0 11f
CDINT DINT 0 30f
CDINB DINB 0 7f
CWRITE WRITE 0 19f

* precharge and sense the column
XSENSE RBL PRE_N SO VDDA VDD 0 rbl_sense

* time the access
XTIMER RBL_REP RWL GO_CORE WRITE MODE_LOW STOP SAE PRE_N DONE VDDA VDD 0 replica_timer

* load SO with its multiplexer gate
CSO SO 0 0.9f

* add the wires at 0.2 fF/um, with the read-column gates on SAE and COL
CWWL15 WL15 0 11.56f
CWVVSS15 VVSS15 0 11.56f
CWWLA WLA 0 6.4f
CWWLB WLB 0 6.4f
CWRBL RBL 0 6.4f
CWRWL RWL 0 6.4f
CWRBL_REP RBL_REP 0 6.4f
CWGO GO_CORE 0 8f
CWSTOP STOP 0 4f
CWPRE_N PRE_N 0 11.6f
CWSAE SAE 0 17.6f
CWCOL COL 0 15.2f

* preload the far cell with 1 and the other 15 with QB = 1
.ic v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd}

* end in the last write, once its word line has fallen, because nothing later is measured
* The 2 ns TMAX keeps a run near 25 s of CPU. At ss_cold it reads the ratios up to 6 %
* high against a 10 ps TMAX, and 50 ps brings that to about 1 % at twice the CPU time.
.tran 20p 103n 0 2n
.save v(vdd) v(wl15) v(stop) v(so) v(done) v(xc15.q) v(xc15.qb) v(xc0.qb) v(xc1.qb) v(xc2.qb) v(xc3.qb) v(xc4.qb) v(xc5.qb) v(xc6.qb) v(xc7.qb) v(xc8.qb) v(xc9.qb) v(xc10.qb) v(xc11.qb) v(xc12.qb) v(xc13.qb) v(xc14.qb)

.control
run
shell sh $ROOT/bench/cpu_seconds.sh

* Every measure starts at -1, so one that fails counts as a failure below and no stale value is printed.
let failures = 0

* check the preload
meas tran supply_fast find v(vdd) at=1n
meas tran preload find v(xc15.q) at=1n
let failures = failures + (preload lt 0.9 * supply_fast)

* measure the fast range
let half = supply_fast / 2
let wl_on_w0_fast = -1
meas tran wl_on_w0_fast when v(wl15)=half rise=1 from=2n to=12n
let wl_off_w0_fast = -1
let flip_w0_fast = -1
meas tran wl_off_w0_fast when v(wl15)=half fall=1 from=2n to=12n
meas tran flip_w0_fast when v(xc15.q)=v(xc15.qb) cross=1 from=2n to=12n
let failures = failures + (wl_on_w0_fast lt 0) + (wl_off_w0_fast lt 0) + (flip_w0_fast lt 0)
let ratio_w0_fast = (wl_off_w0_fast - wl_on_w0_fast) / (flip_w0_fast - wl_on_w0_fast)
let done_w0_fast = -1
meas tran done_w0_fast when v(done)=half rise=1 from=2n to=8.5n
let failures = failures + (done_w0_fast lt 0)
let wl_on_r0_fast = -1
meas tran wl_on_r0_fast when v(wl15)=half rise=1 from=12n to=22n
let stop_r0_fast = -1
let sense_r0_fast = -1
meas tran stop_r0_fast when v(stop)=half rise=1 from=12n to=22n
meas tran sense_r0_fast when v(so)=half rise=1 from=12n to=22n
let failures = failures + (wl_on_r0_fast lt 0) + (stop_r0_fast lt 0) + (sense_r0_fast lt 0)
let replica_ratio_fast = (stop_r0_fast - wl_on_r0_fast) / (sense_r0_fast - wl_on_r0_fast)
let done_r0_fast = -1
meas tran done_r0_fast when v(done)=half rise=1 from=12n to=18.5n
let failures = failures + (done_r0_fast lt 0)
let wl_on_w1_fast = -1
meas tran wl_on_w1_fast when v(wl15)=half rise=1 from=22n to=32n
let wl_off_w1_fast = -1
let flip_w1_fast = -1
meas tran wl_off_w1_fast when v(wl15)=half fall=1 from=22n to=32n
meas tran flip_w1_fast when v(xc15.q)=v(xc15.qb) cross=1 from=22n to=32n
let failures = failures + (wl_on_w1_fast lt 0) + (wl_off_w1_fast lt 0) + (flip_w1_fast lt 0)
let ratio_w1_fast = (wl_off_w1_fast - wl_on_w1_fast) / (flip_w1_fast - wl_on_w1_fast)
let done_w1_fast = -1
meas tran done_w1_fast when v(done)=half rise=1 from=22n to=28.5n
let failures = failures + (done_w1_fast lt 0)
let write_ratio_fast = ratio_w0_fast + (ratio_w1_fast - ratio_w0_fast) * (ratio_w1_fast lt ratio_w0_fast)

* measure the low range
meas tran supply_low find v(vdd) at=103n
let half = supply_low / 2
let wl_on_w0_low = -1
meas tran wl_on_w0_low when v(wl15)=half rise=1 from=41n to=65n
let wl_off_w0_low = -1
let flip_w0_low = -1
meas tran wl_off_w0_low when v(wl15)=half fall=1 from=41n to=65n
meas tran flip_w0_low when v(xc15.q)=v(xc15.qb) cross=1 from=41n to=65n
let failures = failures + (wl_on_w0_low lt 0) + (wl_off_w0_low lt 0) + (flip_w0_low lt 0)
let ratio_w0_low = (wl_off_w0_low - wl_on_w0_low) / (flip_w0_low - wl_on_w0_low)
let done_w0_low = -1
meas tran done_w0_low when v(done)=half rise=1 from=41n to=57n
let failures = failures + (done_w0_low lt 0)
let wl_on_r0_low = -1
meas tran wl_on_r0_low when v(wl15)=half rise=1 from=65n to=89n
let stop_r0_low = -1
let sense_r0_low = -1
meas tran stop_r0_low when v(stop)=half rise=1 from=65n to=89n
meas tran sense_r0_low when v(so)=half rise=1 from=65n to=89n
let failures = failures + (wl_on_r0_low lt 0) + (stop_r0_low lt 0) + (sense_r0_low lt 0)
let replica_ratio_low = (stop_r0_low - wl_on_r0_low) / (sense_r0_low - wl_on_r0_low)
let done_r0_low = -1
meas tran done_r0_low when v(done)=half rise=1 from=65n to=81n
let failures = failures + (done_r0_low lt 0)
let wl_on_w1_low = -1
meas tran wl_on_w1_low when v(wl15)=half rise=1 from=89n to=103n
let wl_off_w1_low = -1
let flip_w1_low = -1
meas tran wl_off_w1_low when v(wl15)=half fall=1 from=89n to=103n
meas tran flip_w1_low when v(xc15.q)=v(xc15.qb) cross=1 from=89n to=103n
let failures = failures + (wl_on_w1_low lt 0) + (wl_off_w1_low lt 0) + (flip_w1_low lt 0)
let ratio_w1_low = (wl_off_w1_low - wl_on_w1_low) / (flip_w1_low - wl_on_w1_low)
let write_ratio_low = ratio_w0_low + (ratio_w1_low - ratio_w0_low) * (ratio_w1_low lt ratio_w0_low)

* check that the other 15 cells kept QB = 1
meas tran kept0 find v(xc0.qb) at=103n
let failures = failures + (kept0 lt half)
meas tran kept1 find v(xc1.qb) at=103n
let failures = failures + (kept1 lt half)
meas tran kept2 find v(xc2.qb) at=103n
let failures = failures + (kept2 lt half)
meas tran kept3 find v(xc3.qb) at=103n
let failures = failures + (kept3 lt half)
meas tran kept4 find v(xc4.qb) at=103n
let failures = failures + (kept4 lt half)
meas tran kept5 find v(xc5.qb) at=103n
let failures = failures + (kept5 lt half)
meas tran kept6 find v(xc6.qb) at=103n
let failures = failures + (kept6 lt half)
meas tran kept7 find v(xc7.qb) at=103n
let failures = failures + (kept7 lt half)
meas tran kept8 find v(xc8.qb) at=103n
let failures = failures + (kept8 lt half)
meas tran kept9 find v(xc9.qb) at=103n
let failures = failures + (kept9 lt half)
meas tran kept10 find v(xc10.qb) at=103n
let failures = failures + (kept10 lt half)
meas tran kept11 find v(xc11.qb) at=103n
let failures = failures + (kept11 lt half)
meas tran kept12 find v(xc12.qb) at=103n
let failures = failures + (kept12 lt half)
meas tran kept13 find v(xc13.qb) at=103n
let failures = failures + (kept13 lt half)
meas tran kept14 find v(xc14.qb) at=103n
let failures = failures + (kept14 lt half)

if failures > 0
  echo "Error: $&failures checks failed, no ratio is printed"
else
  echo "replica_ratio_fast = $&replica_ratio_fast"
  echo "replica_ratio_low = $&replica_ratio_low"
  echo "write_ratio_fast = $&write_ratio_fast"
  echo "write_ratio_low = $&write_ratio_low"
end
.endc

.end
