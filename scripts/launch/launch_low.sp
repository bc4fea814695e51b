Sequencer launch, kit flip-flop and buffer at 0.85 V
* The run folder's launch_models.sp holds the model corner and the cell netlists
.include launch_models.sp
.option method=gear reltol=1e-3
.param vdd=0.85 wire=5f

VDD vdd 0 {vdd}

* Shape CLK with a kit buffer
VCLK clk_src 0 PULSE(0 {vdd} 2n 50p 50p 5n 10n)
XCLK clk clk_src vdd 0 sg13g2_buf_1

* Toggle D between edges
VD d 0 PULSE(0 {vdd} 1n 50p 50p 10n 20n)

* Clear the flip-flop before the first edge
VRST reset_n 0 PWL(0 0 0.5n 0 0.55n {vdd})

* Flip-flop, one gate, and the next stage as load
XFF q qn clk d reset_n vdd 0 sg13g2_dfrbp_1
CQ q 0 {wire}
XGATE x q vdd 0 sg13g2_buf_1
CX x 0 {wire}
XLOAD x_load x vdd 0 sg13g2_buf_1

.save v(clk) v(q) v(x)

.control
foreach celsius 0 85
  option temp=$celsius
  tran 2p 30n 0 10p

  * Measure at half of 0.85 V, and the CLK slew from 20% to 80%
  meas tran rise_s trig v(clk) val=0.425 rise=1 targ v(x) val=0.425 rise=1
  meas tran fall_s trig v(clk) val=0.425 rise=2 targ v(x) val=0.425 fall=1
  meas tran clk_slew_s trig v(clk) val=0.17 rise=1 targ v(clk) val=0.68 rise=1

  * Print in picoseconds for launch.py
  let rise_ps = rise_s * 1e12
  let fall_ps = fall_s * 1e12
  let clk_slew_ps = clk_slew_s * 1e12
  echo launch_rise_ps_$celsius = $&rise_ps
  echo launch_fall_ps_$celsius = $&fall_ps
  echo clk_slew_ps_$celsius = $&clk_slew_ps
  destroy all
end
.endc
.end
