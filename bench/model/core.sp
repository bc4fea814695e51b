* Stage bench: the core's read and write path on one row of the drawn array
* The deck above this body sets vsup, mode_low, span (GO high) and gap (GO low),
* and includes sram_core_slice: netlist/sram_core.sp on the extracted array
* with every device of rows 0 to 14 left out and their nodes' wire taken to VSS.

* supplies: core, array and the bench's port buffers apart
VDD VDD 0 {vsup}
VDDA VDDA 0 {vsup}
VDDS VDDS 0 {vsup}

* sequencer outputs with the bridges' 10 ps edges: a write of row 15, word 3,
* data 0101, then a read of it, all changing with GO as the sequencer launches them
.param t_write=1n
.param t_read={t_write + span + gap}
.param t_end={t_read + span + gap}
VGO GO_DAC 0 PWL(0 0 {t_write} 0 {t_write + 10p} {vsup} {t_write + span} {vsup} {t_write + span + 10p} 0
+ {t_read} 0 {t_read + 10p} {vsup} {t_read + span} {vsup} {t_read + span + 10p} 0)
VWRITE WRITE_DAC 0 PWL(0 0 {t_write} 0 {t_write + 10p} {vsup} {t_read} {vsup} {t_read + 10p} 0)
VRA RA_DAC 0 PWL(0 0 {t_write} 0 {t_write + 10p} {vsup})
VCOL COL_DAC 0 PWL(0 0 {t_write} 0 {t_write + 10p} {vsup})
VDIN DIN_DAC 0 PWL(0 0 {t_write} 0 {t_write + 10p} {vsup} {t_read} {vsup} {t_read + 10p} 0)
VMODE MODE_LOW_DAC 0 {mode_low * vsup}
VLOW LOW 0 0

* control buffers, as in the whole-macro benches
Xout_go GO GO_DAC VDDS 0 sg13g2_buf_1
Xout_ra3 RA3 RA_DAC VDDS 0 sg13g2_buf_1
Xout_ra2 RA2 RA_DAC VDDS 0 sg13g2_buf_1
Xout_ra1 RA1 RA_DAC VDDS 0 sg13g2_buf_1
Xout_ra0 RA0 RA_DAC VDDS 0 sg13g2_buf_1
Xout_col3 COL3 COL_DAC VDDS 0 sg13g2_buf_1
Xout_col2 COL2 LOW VDDS 0 sg13g2_buf_1
Xout_col1 COL1 LOW VDDS 0 sg13g2_buf_1
Xout_col0 COL0 LOW VDDS 0 sg13g2_buf_1
Xout_din3 DIN3 LOW VDDS 0 sg13g2_buf_1
Xout_din2 DIN2 DIN_DAC VDDS 0 sg13g2_buf_1
Xout_din1 DIN1 LOW VDDS 0 sg13g2_buf_1
Xout_din0 DIN0 DIN_DAC VDDS 0 sg13g2_buf_1
Xout_write WRITE WRITE_DAC VDDS 0 sg13g2_buf_1
Xout_mode_low MODE_LOW MODE_LOW_DAC VDDS 0 sg13g2_buf_1

* DONE pin buffer into the sequencer
Xin_done DONE_B DONE VDDS 0 sg13g2_buf_1

* core
Xcore GO RA0 RA1 RA2 RA3 COL0 COL1 COL2 COL3 DIN0 DIN1 DIN2 DIN3 WRITE MODE_LOW DONE Q0 Q1 Q2 Q3 VDD VDDA 0 sram_core_slice

* Q loads: 10 fF and a kit buffer input each
CQ0 Q0 0 10f
XQ0 QL0 Q0 VDDS 0 sg13g2_buf_1
CQ1 Q1 0 10f
XQ1 QL1 Q1 VDDS 0 sg13g2_buf_1
CQ2 Q2 0 10f
XQ2 QL2 Q2 VDDS 0 sg13g2_buf_1
CQ3 Q3 0 10f
XQ3 QL3 Q3 VDDS 0 sg13g2_buf_1

.option method=trap reltol=1e-3 trtol=1

* checkerboard in row 15, so the write flips columns 3 and 11
.ic v(xcore.xarray.xr15c0_q)={vsup} v(xcore.xarray.xr15c0_qb)=0 v(xcore.xarray.xr15c1_q)=0 v(xcore.xarray.xr15c1_qb)={vsup}
.ic v(xcore.xarray.xr15c2_q)={vsup} v(xcore.xarray.xr15c2_qb)=0 v(xcore.xarray.xr15c3_q)=0 v(xcore.xarray.xr15c3_qb)={vsup}
.ic v(xcore.xarray.xr15c4_q)={vsup} v(xcore.xarray.xr15c4_qb)=0 v(xcore.xarray.xr15c5_q)=0 v(xcore.xarray.xr15c5_qb)={vsup}
.ic v(xcore.xarray.xr15c6_q)={vsup} v(xcore.xarray.xr15c6_qb)=0 v(xcore.xarray.xr15c7_q)=0 v(xcore.xarray.xr15c7_qb)={vsup}
.ic v(xcore.xarray.xr15c8_q)={vsup} v(xcore.xarray.xr15c8_qb)=0 v(xcore.xarray.xr15c9_q)=0 v(xcore.xarray.xr15c9_qb)={vsup}
.ic v(xcore.xarray.xr15c10_q)={vsup} v(xcore.xarray.xr15c10_qb)=0 v(xcore.xarray.xr15c11_q)=0 v(xcore.xarray.xr15c11_qb)={vsup}
.ic v(xcore.xarray.xr15c12_q)={vsup} v(xcore.xarray.xr15c12_qb)=0 v(xcore.xarray.xr15c13_q)=0 v(xcore.xarray.xr15c13_qb)={vsup}
.ic v(xcore.xarray.xr15c14_q)={vsup} v(xcore.xarray.xr15c14_qb)=0 v(xcore.xarray.xr15c15_q)=0 v(xcore.xarray.xr15c15_qb)={vsup}

* output latches at Q = 1010 (bit 3 to 0), so the read of 0101 moves every bit
.ic v(xcore.xread.xb0.y)={vsup} v(xcore.xread.xb0.yb)=0 v(xcore.xread.xb1.y)=0 v(xcore.xread.xb1.yb)={vsup}
.ic v(xcore.xread.xb2.y)={vsup} v(xcore.xread.xb2.yb)=0 v(xcore.xread.xb3.y)=0 v(xcore.xread.xb3.yb)={vsup}

.tran 10p {t_end} 0 300p

.control
save v(vdd) v(go) v(done) v(q0) v(q1) v(q2) v(q3) v(xcore.wl15) v(xcore.stop) v(xcore.sae) v(xcore.xarray.xr15c3_q) v(xcore.xarray.xr15c11_q) v(xcore.xarray.xr15c7_q)
run
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
let errors = 0

* edges of the write (first) and the read (second)
meas tran go_write when v(go)=half rise=1
meas tran go_read when v(go)=half rise=2
meas tran wl_write when v(xcore.wl15)=half rise=1
meas tran wl_read when v(xcore.wl15)=half rise=2
meas tran stop_write when v(xcore.stop)=half rise=1
meas tran stop_read when v(xcore.stop)=half rise=2
meas tran sae_read when v(xcore.sae)=half rise=1
meas tran done_write when v(done)=half rise=1
meas tran done_read when v(done)=half rise=2
meas tran go_fall_write when v(go)=half fall=1
meas tran go_fall_read when v(go)=half fall=2
meas tran done_fall_write when v(done)=half fall=1
meas tran done_fall_read when v(done)=half fall=2
meas tran q0_read when v(q0)=half rise=1
meas tran q1_read when v(q1)=half fall=1
meas tran q2_read when v(q2)=half rise=1
meas tran q3_read when v(q3)=half fall=1

* check the order of the handshake, the written cells and the read data
if done_write > go_fall_write
  echo "Error: DONE rose after GO fell in the write; lengthen span"
  let errors = errors + 1
end
if done_read > go_fall_read
  echo "Error: DONE rose after GO fell in the read; lengthen span"
  let errors = errors + 1
end
if done_fall_write > go_read
  echo "Error: DONE fell after the read's GO rise; lengthen gap"
  let errors = errors + 1
end
if sae_read < go_read
  echo "Error: SAE fired in the write"
  let errors = errors + 1
end
meas tran cell_3 find v(xcore.xarray.xr15c3_q) at=go_read
meas tran cell_7 find v(xcore.xarray.xr15c7_q) at=go_read
meas tran cell_11 find v(xcore.xarray.xr15c11_q) at=go_read
if (cell_3 < half) | (cell_7 > half) | (cell_11 < half)
  echo "Error: the write of row 15 did not store 0101"
  let errors = errors + 1
end
let t_last = time[length(time) - 1]
meas tran level_0 find v(q0) at=t_last
meas tran level_1 find v(q1) at=t_last
meas tran level_2 find v(q2) at=t_last
meas tran level_3 find v(q3) at=t_last
if (level_0 < half) | (level_1 > half) | (level_2 < half) | (level_3 > half)
  echo "Error: the read did not return 0101"
  let errors = errors + 1
end

* stage pieces in ns; the characteriser combines them
if errors = 0
  let decoder_read_ns = (wl_read - go_read) * 1e9
  let decoder_write_ns = (wl_write - go_write) * 1e9
  let replica_ns = (stop_read - wl_read) * 1e9
  let sense_ns = (sae_read - stop_read) * 1e9
  let output_rise_ns = ((q0_read + q2_read + abs(q0_read - q2_read)) / 2 - sae_read) * 1e9
  let output_fall_ns = ((q1_read + q3_read + abs(q1_read - q3_read)) / 2 - sae_read) * 1e9
  let done_read_ns = (done_read - stop_read) * 1e9
  let done_write_ns = (done_write - stop_write) * 1e9
  let rest_read_ns = (done_fall_read - go_fall_read) * 1e9
  let rest_write_ns = (done_fall_write - go_fall_write) * 1e9
  echo "decoder_read_ns = $&decoder_read_ns"
  echo "decoder_write_ns = $&decoder_write_ns"
  echo "replica_ns = $&replica_ns"
  echo "sense_ns = $&sense_ns"
  echo "output_rise_ns = $&output_rise_ns"
  echo "output_fall_ns = $&output_fall_ns"
  echo "done_read_ns = $&done_read_ns"
  echo "done_write_ns = $&done_write_ns"
  echo "rest_read_ns = $&rest_read_ns"
  echo "rest_write_ns = $&rest_write_ns"
end
shell sh $ROOT/bench/cpu_seconds.sh
.endc
