* Stage bench: CLK pin buffer and GO control buffer
* The deck above this body sets vsup and mode_low and includes the kit cells.

* supplies: core and the bench's port buffers
VDD VDD 0 {vsup}
VDDS VDDS 0 {vsup}

* CLK pin through 500 ohm, as the whole-macro benches drive it
* Its buffer drives only the sequencer's input bridge, so it carries no load.
VCLK CLKS 0 PWL(0 0 1n 0 1.1n {vsup})
RCLK CLKS CLK 500
Xin_clk CLK_B CLK VDDS 0 sg13g2_buf_1

* GO from a 10 ps edge, as the sequencer's output bridge gives it
VGO GO_DAC 0 PWL(0 0 2n 0 2.01n {vsup})
Xout_go GO GO_DAC VDDS 0 sg13g2_buf_1

* load GO with the core's GO entry and GO_CORE with its wire and gates
* The gates are those of row_control, write_control and replica_timer on
* GO_CORE, 8.85 um in all, taken as 1.5 fF per um.
Xgo GO GO_CORE VDD 0 go_delay
CGO_CORE GO_CORE 0 {26.2f + 13.3f}

.option method=trap reltol=1e-3 trtol=1
.tran 1p 4n 0 20p

.control
save v(vdd) v(clk) v(clk_b) v(go_dac) v(go)
run
meas tran supply find v(vdd) at=0.5n
let half = supply / 2

* time each buffer from its input to its output at half the supply
meas tran clk_in when v(clk)=half rise=1
meas tran clk_out when v(clk_b)=half rise=1
meas tran go_in when v(go_dac)=half rise=1
meas tran go_out when v(go)=half rise=1
let clk_buffer_ns = (clk_out - clk_in) * 1e9
let go_buffer_ns = (go_out - go_in) * 1e9
echo "clk_buffer_ns = $&clk_buffer_ns"
echo "go_buffer_ns = $&go_buffer_ns"
.endc
