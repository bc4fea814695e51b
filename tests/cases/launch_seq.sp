Sequencer launch through sram64x4_seq
* launch_corner.sp holds the model section, the cell netlists and .param vdd,
* and sequencer.inc the subcircuit with the path of the compiled wrapper
.include launch_corner.sp
.include sequencer.inc
.option method=gear reltol=1e-3

VDDS VDDS 0 {vdd}

* A fast access at 45 ns, DONE, then low-voltage accesses from 55 ns
VCLK CLK 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
VRST RST_N 0 PWL(0 0 20n 0 20.1n {vdd})
VEN EN 0 PWL(0 0 40n 0 40.1n {vdd})
VMODE MODE 0 PWL(0 0 50n 0 50.1n {vdd})
VDONE DONE 0 PWL(0 0 47n 0 47.1n {vdd} 48n {vdd} 48.1n 0 67n 0 67.1n {vdd} 68n {vdd} 68.1n 0)
VZERO ZERO 0 0

Xseq CLK RST_N EN ZERO MODE ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO ZERO DONE
+ GO RA0 RA1 RA2 RA3 COL0 COL1 COL2 COL3 DIN0 DIN1 DIN2 DIN3 WRITE MODE_LOW VDDS 0 sram64x4_seq vsup={vdd}
CGO GO 0 10f

.control
save v(xseq.clk_b) v(xseq.go_dac) v(vdds)
tran 2p 80n 0 100p
meas tran supply find v(vdds) at=1n
let half = supply / 2
meas tran fast_s trig v(xseq.clk_b) val=$&half rise=5 targ v(xseq.go_dac) val=$&half rise=1
meas tran low_s trig v(xseq.clk_b) val=$&half rise=6 targ v(xseq.go_dac) val=$&half rise=2
let fast_ps = fast_s * 1e12
let low_ps = low_s * 1e12
echo seq_fast_ps = $&fast_ps
echo seq_low_ps = $&low_ps
.endc
.end
