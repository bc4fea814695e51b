Replica margin of one column and the replica column
.include ../netlist/row_decoder.sp
.include ../netlist/write_driver.sp
.include ../netlist/read_column.sp

.include replica_read.inc
.option method=trap reltol=1e-3 chgtol=1e-16

* step the supplies to the low range while GO is low
VDD VDD 0 PWL(0 {vdd} 26.5n {vdd} 27.5n {vdd_low})
VDDA VDDA 0 PWL(0 {vdd} 26.5n {vdd} 27.5n {vdd_low})

* drive GO, with WRITE and DIN changing at its rise as the sequencer does
* GO is held long enough for DONE at ss_cold, then low until DONE has fallen.
VGO GO 0 PWL(0 0
+ 1n 0 1.1n {vdd} 7n {vdd} 7.1n 0
+ 10n 0 10.1n {vdd} 16n {vdd} 16.1n 0
+ 19n 0 19.1n {vdd} 25n {vdd} 25.1n 0
+ 29n 0 29.1n {vdd_low} 44n {vdd_low} 44.1n 0
+ 50n 0 50.1n {vdd_low} 65n {vdd_low} 65.1n 0
+ 71n 0 71.1n {vdd_low})
VWRITE WRITE 0 PWL(0 {vdd}
+ 10n {vdd} 10.1n 0 19n 0 19.1n {vdd}
+ 26.5n {vdd} 27.5n {vdd_low} 50n {vdd_low} 50.1n 0
+ 71n 0 71.1n {vdd_low})

* write 0, read, write 1 in each range
VDIN DIN 0 PWL(0 0
+ 19n 0 19.1n {vdd} 26.5n {vdd} 27.5n {vdd_low}
+ 29n {vdd_low} 29.1n 0 71n 0 71.1n {vdd_low})

* hold the column select, and raise MODE_LOW with the supply step
VCOL COL 0 PWL(0 {vdd} 26.5n {vdd} 27.5n {vdd_low})
VMODE_LOW MODE_LOW 0 PWL(0 0 26.5n 0 27.5n {vdd_low})

* delay the rise of GO into the blocks
XGO GO GO_CORE VDD 0 go_delay

* drive row 15 and RWL
XROW GO_CORE WRITE STOP EN FOOT VDD 0 row_control
XWL15 EN VDD VDD WL15 VVSS15 FOOT VDDA VDD 0 rd_row
XRWL EN VDD VDD RWL VDD 0 rd_wl

* load EN and FOOT with the 15 rows left out
* Their row gates take 2.8 um each on EN and their idle VVSS pull-downs leak into FOOT.
CEN EN 0 63f
XIDLE VDDA 0 FOOT 0 sg13_lv_nmos w=120u l=0.13u ng=120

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

* place the replica column, rows 14 and 15 active, as read ports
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

* load VVSS15 with the other 15 cells of row 15, all reading
* One 15-finger read stack stands for their read buffers, so their summed current
* varies as 15 independent draws would. Its RBL carries 15 columns of 25 fF each
* (14 fF of cells, precharge, sense and write driver at tt, 11.34 fF of drawn wire).
XMR1_ROW RBL_ROW VDDA X_ROW 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XMR2_ROW X_ROW WL15 VVSS15 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XPRE_ROW RBL_ROW PRE_N VDDA VDDA sg13_lv_pmos w=9u l=0.13u
CRBL_ROW RBL_ROW 0 375f

* load WL15 with their MP2 gates
XLWP VDDA WL15 VDDA VDDA sg13_lv_pmos w=2.25u l=0.13u

* build the write-driver slice
XWC GO_CORE WRITE RWL OK GOD VDD 0 write_control
XSEL GOD WRITE COL DRVN DRV ARM VDD 0 wd_select
XDAT DIN DINB DINT VDD 0 wd_data
XCOL DRVN DRV ARM OK DINT DINB WLA WLB RBL VDD 0 wd_column
XDUMMY OK DWLA WRITE_END VDD 0 wd_dummy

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
XTIMER RBL_REP RWL GO_CORE WRITE WRITE_END MODE_LOW STOP SAE PRE_N DONE VDDA VDD 0 replica_timer

* load SO with its multiplexer gate
CSO SO 0 0.9f

* add the wires: the array lines as extracted from the drawn array (column 0,
* row 15, replica column) and the periphery wires of sram_core.sp, with the
* read-column gates on SAE and COL
CWWL15 WL15 0 20.75f
CWVVSS15 VVSS15 0 10.54f
CWWLA WLA 0 18.7f
CWWLB WLB 0 17.8f
CWRBL RBL 0 11.34f
CWRWL RWL 0 10.62f
CWRBL_REP RBL_REP 0 10.97f
CWGO GO_CORE 0 11.2f
CWSTOP STOP 0 4f
CWPRE_N PRE_N 0 11.2f
CWSAE SAE 0 20.8f
CWCOL COL 0 14.8f
CWDWLA DWLA 0 18.7f
CWWRITE_END WRITE_END 0 12f

* preload the far cell with 1 and the other 15 with QB = 1
.ic v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd}

.tran 10p 81n 0 2n
.save v(vdd) v(wl15) v(stop) v(so) v(done) v(xc15.q) v(xc15.qb) v(xc0.qb) v(xc1.qb) v(xc2.qb) v(xc3.qb) v(xc4.qb) v(xc5.qb) v(xc6.qb) v(xc7.qb) v(xc8.qb) v(xc9.qb) v(xc10.qb) v(xc11.qb) v(xc12.qb) v(xc13.qb) v(xc14.qb)

.control
* tighten the charge tolerance from each GO rise to the fall of WL
* At the default chgtol of 1e-14 C the trapezoidal steps run over the small cell and
* timer nodes, and the ratios read up to 14 % high. At 1e-16 C throughout they read
* within 1 % of a run with 5 ps steps, at nearly twice the CPU time, so the tight
* setting is kept to the accesses. The windows open at the GO rise, because at 1e-14 C
* the long-channel stages of go_delay stopped three of 400 sample runs with a timestep
* too small just after it. ngspice logs the first pause as "Too many iterations
* without convergence"; the run goes on.
stop when v(stop) > 0.4
run
delete all
stop when v(wl15) < 0.1
resume
foreach next 10n 19n 29n 50n 71n
  delete all
  option chgtol=1e-14
  stop when time > $next
  resume
  delete all
  option chgtol=1e-16
  stop when v(stop) > 0.4
  resume
  delete all
  stop when v(wl15) < 0.1
  resume
end
shell sh $ROOT/bench/cpu_seconds.sh

* Every measure starts at -1, so one that fails counts as a failure below and no stale value is printed.
let failures = 0

* check the preload
meas tran supply_fast find v(vdd) at=0.5n
meas tran preload find v(xc15.q) at=0.5n
let failures = failures + (preload lt 0.9 * supply_fast)

* check that DONE has fallen before each GO rise
foreach rise 10n 19n 29n 50n 71n
  meas tran rest find v(done) at=$rise
  let failures = failures + (rest gt 0.4)
end

* measure the fast range
let half = supply_fast / 2
let wl_on_w0_fast = -1
let wl_off_w0_fast = -1
let flip_w0_fast = -1
let done_w0_fast = -1
meas tran wl_on_w0_fast when v(wl15)=half rise=1 from=1n to=10n
meas tran wl_off_w0_fast when v(wl15)=half fall=1 from=1n to=10n
meas tran flip_w0_fast when v(xc15.q)=v(xc15.qb) cross=1 from=1n to=10n
meas tran done_w0_fast when v(done)=half rise=1 from=1n to=7n
let failures = failures + (wl_on_w0_fast lt 0) + (wl_off_w0_fast lt 0) + (flip_w0_fast lt 0) + (done_w0_fast lt 0)
let ratio_w0_fast = (wl_off_w0_fast - wl_on_w0_fast) / (flip_w0_fast - wl_on_w0_fast)
let wl_on_r0_fast = -1
let stop_r0_fast = -1
let sense_r0_fast = -1
let done_r0_fast = -1
meas tran wl_on_r0_fast when v(wl15)=half rise=1 from=10n to=19n
meas tran stop_r0_fast when v(stop)=half rise=1 from=10n to=19n
meas tran sense_r0_fast when v(so)=half rise=1 from=10n to=19n
meas tran done_r0_fast when v(done)=half rise=1 from=10n to=16n
let failures = failures + (wl_on_r0_fast lt 0) + (stop_r0_fast lt 0) + (sense_r0_fast lt 0) + (done_r0_fast lt 0)
let replica_ratio_fast = (stop_r0_fast - wl_on_r0_fast) / (sense_r0_fast - wl_on_r0_fast)
let wl_on_w1_fast = -1
let wl_off_w1_fast = -1
let flip_w1_fast = -1
let done_w1_fast = -1
meas tran wl_on_w1_fast when v(wl15)=half rise=1 from=19n to=29n
meas tran wl_off_w1_fast when v(wl15)=half fall=1 from=19n to=29n
meas tran flip_w1_fast when v(xc15.q)=v(xc15.qb) cross=1 from=19n to=29n
meas tran done_w1_fast when v(done)=half rise=1 from=19n to=25n
let failures = failures + (wl_on_w1_fast lt 0) + (wl_off_w1_fast lt 0) + (flip_w1_fast lt 0) + (done_w1_fast lt 0)
let ratio_w1_fast = (wl_off_w1_fast - wl_on_w1_fast) / (flip_w1_fast - wl_on_w1_fast)
let write_ratio_fast = ratio_w0_fast + (ratio_w1_fast - ratio_w0_fast) * (ratio_w1_fast lt ratio_w0_fast)

* measure the low range
meas tran supply_low find v(vdd) at=28.5n
let half = supply_low / 2
let wl_on_w0_low = -1
let wl_off_w0_low = -1
let flip_w0_low = -1
let done_w0_low = -1
meas tran wl_on_w0_low when v(wl15)=half rise=1 from=29n to=50n
meas tran wl_off_w0_low when v(wl15)=half fall=1 from=29n to=50n
meas tran flip_w0_low when v(xc15.q)=v(xc15.qb) cross=1 from=29n to=50n
meas tran done_w0_low when v(done)=half rise=1 from=29n to=44n
let failures = failures + (wl_on_w0_low lt 0) + (wl_off_w0_low lt 0) + (flip_w0_low lt 0) + (done_w0_low lt 0)
let ratio_w0_low = (wl_off_w0_low - wl_on_w0_low) / (flip_w0_low - wl_on_w0_low)
let wl_on_r0_low = -1
let stop_r0_low = -1
let sense_r0_low = -1
let done_r0_low = -1
meas tran wl_on_r0_low when v(wl15)=half rise=1 from=50n to=71n
meas tran stop_r0_low when v(stop)=half rise=1 from=50n to=71n
meas tran sense_r0_low when v(so)=half rise=1 from=50n to=71n
meas tran done_r0_low when v(done)=half rise=1 from=50n to=65n
let failures = failures + (wl_on_r0_low lt 0) + (stop_r0_low lt 0) + (sense_r0_low lt 0) + (done_r0_low lt 0)
let replica_ratio_low = (stop_r0_low - wl_on_r0_low) / (sense_r0_low - wl_on_r0_low)
let wl_on_w1_low = -1
let wl_off_w1_low = -1
let flip_w1_low = -1
meas tran wl_on_w1_low when v(wl15)=half rise=1 from=71n to=81n
meas tran wl_off_w1_low when v(wl15)=half fall=1 from=71n to=81n
meas tran flip_w1_low when v(xc15.q)=v(xc15.qb) cross=1 from=71n to=81n
let failures = failures + (wl_on_w1_low lt 0) + (wl_off_w1_low lt 0) + (flip_w1_low lt 0)
let ratio_w1_low = (wl_off_w1_low - wl_on_w1_low) / (flip_w1_low - wl_on_w1_low)
let write_ratio_low = ratio_w0_low + (ratio_w1_low - ratio_w0_low) * (ratio_w1_low lt ratio_w0_low)

* check that the other 15 cells kept QB = 1, at the last point
* The run ends at the fall of WL in the last write, because nothing later is measured.
foreach node xc0.qb xc1.qb xc2.qb xc3.qb xc4.qb xc5.qb xc6.qb xc7.qb xc8.qb xc9.qb xc10.qb xc11.qb xc12.qb xc13.qb xc14.qb
  let kept = -1
  let kept = v($node)[length(v($node)) - 1]
  let failures = failures + (kept lt half)
end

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
