source /opt/signoff/sdc.tcl

set period 15.625

# Clock
create_clock -name clk -period $period [get_ports clk]
# Jitter and margin of the clock source
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports rst_n]
# Each output feeds one local inverter of a row driver over a short wire.
set_load 0.02 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Switch lines
# A switch line must settle within 3 ns of the edge that launches it, so that
# switch phases half a clock apart keep their order at the row drivers. The
# deselect of sel is launched on the falling edge. A budget on each edge of the
# clock puts the next capture half a period after every launch, so rising and
# falling launches both get 3 ns. The lines may change right after their edge.
set outside [at_mean_arrival clk]
set settle 3.0
set_output_delay {*}$outside -max [expr {$period / 2 - $settle}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
# A delay without -add_delay drops the other edge's, so the falling edge comes last.
set_output_delay {*}$outside -max [expr {$period / 2 - $settle}] -clock_fall -add_delay [all_outputs]
set_output_delay {*}$outside -min 0.0 -clock_fall -add_delay [all_outputs]

# Reset
# rst_n comes from outside with no relation to clk, and the sequencer has no
# synchroniser for it. On the first edge after release only count[0] changes,
# since every other register loads its reset value again, so a release near an
# edge delays the preset by one cycle at most.
set_input_delay 0.0 {*}$outside [get_ports rst_n]
# The release reaches every register within half a period of the port.
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from [get_ports rst_n]
# Removal has no edge to hold against.
set_false_path -hold -from [get_ports rst_n]
