* Write margin of one bit cell by WLA ramp

* cell in write-0 bias
XC WL VVSS WLA WLB RBL VDDA 0 bitcell
VA VDDA 0 {vdd_low}
VW WL 0 {vdd_low}
VV VVSS 0 0
VR RBL 0 0
VWB WLB 0 0

* slow WLA ramp after a settled hold
* Near its threshold MAL discharges Q slowly, so a 1 us ramp flipped the cell
* 70 mV of WLA late at ss_cold. The 1 ms ramp lands within 1 mV of a DC sweep.
VRAMP RAMP 0 DC 0 PWL(0 0 10n 0 1.00001m 1)
EWA WLA 0 RAMP 0 {vdd_low}

* forcing sources on the storage nodes, open during the ramp
VS SWEEP 0 0
EQ FQ 0 SWEEP 0 {vdd_low}
EQB FQB 0 SWEEP 0 {vdd_low}
GQ 0 xc.q FQ xc.q 0
GQB 0 xc.qb FQB xc.qb 0

* stored 1
.ic v(xc.q)={vdd_low} v(xc.qb)=0

.tran 1u 1.00001m 0 1u
.save v(xc.q) v(xc.qb) v(wla)

.control
run

* ramp waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wm_ramp_wave.txt v(wla) v(xc.q) v(xc.qb)

* check the preload
meas tran q_start find v(xc.q) at=9n
meas tran qb_start find v(xc.qb) at=9n
let last = length(v(wla)) - 1
let supply = v(wla)[last]
let q_end = v(xc.q)[last]
let qb_end = v(xc.qb)[last]
if q_start < 0.9 * supply or qb_start > 0.1 * supply
  echo "wm: preload lost, Q = $&q_start V and QB = $&qb_start V before the ramp"
  quit 1
end

* find the flip, if any
* A failed measure keeps the old value, so start from an impossible one.
let wla_flip = -1
if q_end < qb_end
  meas tran wla_flip find v(wla) when v(xc.q)=v(xc.qb) cross=1
  if wla_flip < 0
    echo "wm: the cell flipped but no crossing was measured"
    quit 1
  end
end
echo "supply = $&supply" > wm_ramp.txt
echo "wla_flip = $&wla_flip" >> wm_ramp.txt

* butterfly with WLA held at the supply, for a cell that kept its 1
alter @vramp[dc] = 1
alter @gq[gain] = 1
dc VS 0 1 0.0025
wrdata wm_force_q.txt v(xc.q) v(xc.qb)
alter @gq[gain] = 0
alter @gqb[gain] = 1
dc VS 0 1 0.0025
wrdata wm_force_qb.txt v(xc.q) v(xc.qb)
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
