# Routed sequencer timing at one Liberty corner
# Reads SEQUENCER_LIBERTY and the flow's results in SEQUENCER_RESULTS, and
# prints figures in ns as name = value lines.
set results $env(SEQUENCER_RESULTS)
set sdc [file join [file dirname [info script]] constraint.sdc]
read_liberty $env(SEQUENCER_LIBERTY)

proc load { } {
  read_verilog $::results/6_final.v
  link_design sram_sequencer
  read_spef $::results/6_final.spef
  read_sdc $::sdc
  set_propagated_clock [all_clocks]
}
load
set period [expr {[get_property [get_clocks CLK] period] * 1e-9}]

proc figure { name value } {
  puts [format "%s = %.4f" $name [expr {$value * 1e9}]]
}

# Return the least slack, or the latest or earliest arrival, of some paths
proc slack { args } {
  return [extreme min slack {*}$args]
}

proc arrival { min_max args } {
  return [extreme $min_max data_arrival_time -path_delay $min_max {*}$args]
}

proc extreme { min_max quantity args } {
  set ends [find_timing_paths {*}$args -group_path_count 1000 -endpoint_path_count 1]
  if { [llength $ends] == 0 } {
    error "no timing path for $args"
  }
  set values {}
  foreach end $ends {
    lappend values [$end $quantity]
  }
  return [tcl::mathfunc::$min_max {*}$values]
}

# Worst setup and hold slack, every path group, as constrained
figure setup_slack_ns [slack -path_delay max]
figure hold_slack_ns [slack -path_delay min]

# Register outputs against CLK at its pin
# The clear arcs stay untimed here. A clear by reset_pipe ends an access
# with GO low, so it has no skew behind GO.
set controls {RA[*] COL[*] DIN[*] WRITE MODE_LOW}
figure go_rise_max_ns [arrival max -from [get_clocks CLK] -rise_to [get_ports GO]]
figure go_rise_min_ns [arrival min -from [get_clocks CLK] -rise_to [get_ports GO]]
foreach pattern $controls {
  set name [string tolower [string map {{[*]} {}} $pattern]]
  figure ${name}_max_ns [arrival max -from [get_clocks CLK] -to [get_ports $pattern]]
  figure ${name}_min_ns [arrival min -from [get_clocks CLK] -to [get_ports $pattern]]
}
set latest [arrival max -from [get_clocks CLK] -to [get_ports $controls]]
figure skew_ns [expr {$latest - [arrival min -from [get_clocks CLK] -rise_to [get_ports GO]]}]

# Setup and hold at the macro pins
# With no input delay, setup is the period less the setup slack, and hold
# is the hold slack negated.
foreach {name pattern} {a A[*] d D[*] we WE en EN mode MODE rst_n RST_N} {
  set pins [get_ports $pattern]
  set_input_delay 0.0 -clock CLK $pins
  figure setup_${name}_ns [expr {$period - [slack -from $pins -path_delay max]}]
  figure hold_${name}_ns [expr {0.0 - [slack -from $pins -path_delay min]}]
}

# Window around the fall of DONE
# Time DONE's fall as a synchronous input at the CLK edge, exceptions
# removed. An edge later than the period less the worst setup or recovery
# slack finds every register ready to load; one earlier than the worst hold
# or removal slack finds every register still holding.
unset_path_exceptions -from [get_ports DONE] -to [all_registers]
unset_path_exceptions -hold -from [get_ports DONE]
set_input_delay 0.0 -clock CLK [get_ports DONE]
figure window_after_ns [expr {$period - [slack -fall_from [get_ports DONE] -to [all_registers] -path_delay max]}]
figure window_before_ns [expr {0.0 - [slack -fall_from [get_ports DONE] -to [all_registers] -path_delay min]}]

# Launch without the derate, CLK pin to GO pin
unset_timing_derate
figure launch_go_rise_ns [arrival max -from [get_clocks CLK] -rise_to [get_ports GO]]

# DONE to the fall of GO, through the flip-flop's clear
# OpenSTA times clear arcs only when they are enabled before the design is
# linked, and the flow leaves them out, so link again with them.
sta::set_preset_clr_arcs_enabled 1
load
figure done_to_go_ns [arrival max -rise_from [get_ports DONE] -fall_to [get_ports GO] -unconstrained]
