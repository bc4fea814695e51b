* Hold SNM butterfly of one bit cell

* cell in hold
XC WL VVSS WLA WLB RBL VDDA 0 bitcell
VA VDDA 0 {vdd_low}
VV VVSS 0 {vdd_low}
VR RBL 0 {vdd_low}
VW WL 0 0
VWA WLA 0 0
VWB WLB 0 0

* forcing sources on the storage nodes
* The transconductors reach the cell's own nets by their flattened names, so
* both curves come from this sample's devices. A gain of 1 S forces a node and
* a gain of 0 leaves it untouched.
VS SWEEP 0 0
EQ FQ 0 SWEEP 0 {vdd_low}
EQB FQB 0 SWEEP 0 {vdd_low}
GQ 0 xc.q FQ xc.q 1
GQB 0 xc.qb FQB xc.qb 0

.control
set wr_singlescale
set wr_vecnames

* force Q and read QB
dc VS 0 1 0.0025
wrdata snm_force_q.txt v(xc.q) v(xc.qb)

* force QB and read Q
alter @gq[gain] = 0
alter @gqb[gain] = 1
dc VS 0 1 0.0025
wrdata snm_force_qb.txt v(xc.q) v(xc.qb)
shell sh $ROOT/bench/cpu_seconds.sh
.endc

.end
