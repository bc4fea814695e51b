# sram_sequencer constraints, fast range
set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports CLK]

# Margin for the slow and fast Liberty
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Macro pins from the chip
# Inputs settle by the falling CLK edge, as in the whole-macro benches, and
# may change right after the rising edge, so the hold time at the pins must
# be zero or less.
set macro_pins [get_ports {RST_N EN WE MODE A[*] D[*]}]
set_input_delay -max [expr {0.5 * $clk_period}] -clock CLK $macro_pins
set_input_delay -min 0.0 -clock CLK $macro_pins
set_input_transition 0.1 [all_inputs]

# Core inputs
# The read access at ss_cold leaves about 0.8 ns for the sequencer's launch
# between its CLK and the core, so every output must arrive within 1.2 ns of
# CLK at the macro pin, the kit buffers at both ends included.
set launch_budget 1.2
set_output_delay -max [expr {$clk_period - $launch_budget}] -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]

# Loads of the core's gates, and the 26.2 fF wire that the core netlist puts
# on each COL line. Gates are counted from the device sizes in netlist/ at
# 8 fF/um2 of area and 0.5 fF/um of width, which gives the kit inverter's
# 1.5 fF per um of width.
set_load 0.0043 [get_ports GO]
set_load 0.0046 [get_ports {RA[*]}]
set_load 0.0364 [get_ports {COL[*]}]
set_load 0.0014 [get_ports {DIN[*]}]
set_load 0.0347 [get_ports WRITE]
set_load 0.0014 [get_ports MODE_LOW]

# DONE from the replica timer
# DONE is asynchronous to CLK. Its paths into the registers (start, and the
# clear of GO) get a delay bound of their own, free of clock latency, and no
# hold check. OpenSTA does not time through a flip-flop's clear by default,
# so DONE's path to the GO pin is left to flow/timing.tcl to report.
set done_budget 1.5
set_max_delay $done_budget -ignore_clock_latency -from [get_ports DONE] -to [all_registers]
set_false_path -hold -from [get_ports DONE]
