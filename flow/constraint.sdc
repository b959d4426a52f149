# rufsar_ctrl at 16 MHz, one conversion in 16 cycles

# Synthesis reads the period from this file as text, so it is a number here
create_clock -name clk -period 62.5 [get_ports clk]
set_propagated_clock [all_clocks]

# The bench drives the clock with 1 ns edges
set_input_transition 1.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set config_inputs [get_ports {rst_n corr_en cal_avg*}]
set strobe_port [get_ports strobe]
set data_outputs {}
foreach port [all_outputs] {
  if {[get_name $port] ne "strobe"} {
    lappend data_outputs $port
  }
}

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports dec]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $config_inputs
set_load 0.02 [all_outputs]

# dec comes from the comparator's SR latch. The strobe rises at the falling edge (31.25 ns),
# the comparator has 10 ns to decide at ss_cold and we add 2.5 ns for the strobe gate and
# buffer, so dec arrives by 43.75 ns. A decision still resolving can move dec until the
# comparator's hold latch closes just after the rising edge, so hold is timed from the edge itself.
set_input_delay -clock clk -max 43.75 [get_ports dec]
set_input_delay -clock clk -min 0 [get_ports dec]

# Reset and settings come from the bench's own registers on this clock, within half a period
set_input_delay -clock clk -max 31.25 $config_inputs
set_input_delay -clock clk -min 0 $config_inputs

# The drivers and the sampler must see their selects within 5 ns of the rising edge at the
# slow corner. Results and any other output get the same budget.
set_output_delay -clock clk -max 57.5 $data_outputs
set_output_delay -clock clk -min 0 $data_outputs

# strobe is a gated clock, the latched enable and ~clk, so it rises after the falling edge and
# falls after the rising edge. Each transition is timed from the edge that starts it and gets the
# 5 ns budget. The enable's latch and the gate are timed as a latch and a clock gate.
set_output_delay -clock clk -clock_fall -rise -max 57.5 $strobe_port
set_output_delay -clock clk -fall -max 57.5 $strobe_port -add_delay

# The comparator holds its decision once the strobe falls, so strobe has no hold requirement.
# Through one gate a 1 ns clock edge can lead its own midpoint, so we let strobe lead by 1 ns.
set_output_delay -clock clk -min 1.0 $strobe_port -add_delay
