Sequencer launch, kit flip-flop into one kit buffer
* launch_corner.sp in the run folder holds the model section, the cell
* netlists, .param vdd and .temp of one corner
.include launch_corner.sp
.option method=gear reltol=1e-3
.param wire=5f

VDD vdd 0 {vdd}

* Shape CLK with a kit buffer
VCLK clk_src 0 PULSE(0 {vdd} 2n 50p 50p 5n 10n)
XCLK clk clk_src vdd 0 sg13g2_buf_1

* Toggle D between edges
VD d 0 PULSE(0 {vdd} 1n 50p 50p 10n 20n)

* Clear the flip-flop before the first edge
VRST reset_n 0 PWL(0 0 0.5n 0 0.55n {vdd})

* Flip-flop into the buffer that the benches place on each output
XFF q qn clk d reset_n vdd 0 sg13g2_dfrbp_1
CQ q 0 {wire}
XGATE x q vdd 0 sg13g2_buf_1
CX x 0 {wire}
XLOAD x_load x vdd 0 sg13g2_buf_1

* Same buffer and load driven by the d_cosim bridge's 10 ps edge
VREF ref 0 PWL(0 0 4n 0 4.01n {vdd} 14n {vdd} 14.01n 0)
XREF xref ref vdd 0 sg13g2_buf_1
CXREF xref 0 {wire}
XREF_LOAD xref_load xref vdd 0 sg13g2_buf_1

.save v(vdd) v(clk) v(q) v(x) v(ref) v(xref)

.control
tran 2p 30n 0 10p

* Take the thresholds from the supply
meas tran supply find v(vdd) at=1n
let half = supply / 2
let low = supply * 0.2
let high = supply * 0.8

* Flip-flop, buffer after Q, and buffer after the bridge edge
meas tran clk_q_rise_s trig v(clk) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran clk_q_fall_s trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran gate_rise_s trig v(q) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran gate_fall_s trig v(q) val=$&half fall=1 targ v(x) val=$&half fall=1
meas tran bridge_rise_s trig v(ref) val=$&half rise=1 targ v(xref) val=$&half rise=1
meas tran bridge_fall_s trig v(ref) val=$&half fall=1 targ v(xref) val=$&half fall=1
meas tran clk_slew_s trig v(clk) val=$&low rise=1 targ v(clk) val=$&high rise=1
meas tran q_rise_slew_s trig v(q) val=$&low rise=1 targ v(q) val=$&high rise=1
meas tran q_fall_slew_s trig v(q) val=$&high fall=1 targ v(q) val=$&low fall=1

* Print in picoseconds for launch.py
let clk_q_rise_ps = clk_q_rise_s * 1e12
let clk_q_fall_ps = clk_q_fall_s * 1e12
let gate_rise_ps = gate_rise_s * 1e12
let gate_fall_ps = gate_fall_s * 1e12
let bridge_rise_ps = bridge_rise_s * 1e12
let bridge_fall_ps = bridge_fall_s * 1e12
let clk_slew_ps = clk_slew_s * 1e12
let q_rise_slew_ps = q_rise_slew_s * 1e12
let q_fall_slew_ps = q_fall_slew_s * 1e12
echo clk_q_rise_ps = $&clk_q_rise_ps
echo clk_q_fall_ps = $&clk_q_fall_ps
echo gate_rise_ps = $&gate_rise_ps
echo gate_fall_ps = $&gate_fall_ps
echo bridge_rise_ps = $&bridge_rise_ps
echo bridge_fall_ps = $&bridge_fall_ps
echo clk_slew_ps = $&clk_slew_ps
echo q_rise_slew_ps = $&q_rise_slew_ps
echo q_fall_slew_ps = $&q_fall_slew_ps
.endc
.end
