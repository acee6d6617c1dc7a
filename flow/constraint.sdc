current_design bagel_ctrl

# corner
# the report reads this file once for each corner, the flow's own session takes the slow figures
if {[info exists ::env(FLOW_CORNER)] && $::env(FLOW_CORNER) eq "fast"} {
  set corner fast
} else {
  set corner slow
}

# clock
# clk is clkg of the macro, driven by the inv_8 of the power-down gate in bagel_power, which
# trails the CLK pin by at most 0.35 ns (ss)
set clk_period 10.0
set clock_gate_delay 0.35
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_8 -pin Y [get_ports clk]

# derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# command and address
# valid from 1.5 ns before to 0.2 ns after the rising edge at the CLK pin, and the hold side
# counts the whole gate delay
set commands [get_ports {ce we a0 a1 a2 a3}]
set_input_transition 0.1 $commands
set_input_delay -clock clk -max [expr {$clk_period - 1.5}] $commands
set_input_delay -clock clk -min [expr {0.2 - $clock_gate_delay}] $commands

# power-down
# changes only while CLK is low and at least 1.0 ns before the rising edge. it passes two gates
# of bagel_power, as the clock does.
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports pd]
set_input_delay -clock clk -max [expr {$clk_period - 1.0}] [get_ports pd]
set_input_delay -clock clk -min [expr {$clk_period / 2}] [get_ports pd]

# row decoder
# the rowdec bench drives these from a bare kit flop (0.30 ns slow, 0.13 ns fast, liberty at 17 fF)
# and its decode settles 0.445 ns (ss) and 0.395 ns (ff) ahead of the read wordline. the budget is
# that sum less 0.1 ns. loads are the wire estimate of the top netlist and the gates, sixteen
# columns of them on rd and refresh.
set decode_budget [dict get {slow 0.645 fast 0.425} $corner]
set decoder_inputs [get_ports {ra0 ra1 ra2 ra3 wr}]
set column_inputs [get_ports {rd refresh}]
set_load 0.020 $decoder_inputs
set_load 0.045 $column_inputs
set_output_delay -clock clk -max [expr {$clk_period - $decode_budget}] [concat $decoder_inputs $column_inputs]
set_output_delay -clock clk -min 0.0 [concat $decoder_inputs $column_inputs]

# ready
# valid 5 ns after the CLK pin edge, as Q is, which leads clk by up to the gate delay. held past
# the 0.05 ns hold of a kit flop at the fast corner.
set_load 0.010 [get_ports ready]
set_output_delay -clock clk -max [expr {$clk_period - 5.0 + $clock_gate_delay}] [get_ports ready]
set_output_delay -clock clk -min -0.05 [get_ports ready]

# write clock
# the wdrv bench holds data with wclk up to 0.95 ns (1.08 V) and 0.4 ns (1.32 V) after the CLK pin,
# and the gate takes 0.22 ns (ss) and 0.11 ns (ff) of that on the schematic. setup keeps 0.65 ns
# of slack with wclk 0.4 ns after the pin, so an early wclk is not bounded. the load is sixteen
# columns at about 1.2 um of gate each and the wire.
set write_clock_latest [dict get {slow 0.73 fast 0.29} $corner]
set_load 0.045 [get_ports wclk]
set_max_delay $write_clock_latest -from [get_ports clk] -rise_to [get_ports wclk]
