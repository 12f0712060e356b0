# ----------------------------------------------------------------------------
# constraint.sdc    search_logic timing at 1 MHz
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set core_outputs [get_ports {search short sample code[*]}]

# ============================================================================
# Clock
# ============================================================================

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ============================================================================
# Drivers, loads and derates
# ============================================================================

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports bit_in]

set_load 0.010 $core_outputs
set_load 0.030 [get_ports ready]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ============================================================================
# Ports
# ============================================================================

set outside      [at_mean_arrival clk]
set core_delay   50.0
set ready_delay  100.0
set reset_bound  20.0

# The comparator fires in the CLK-low half, so bit_in counts from the
# falling edge. Its latch may resolve slowly on a small input.
set_input_delay  {*}$outside -clock_fall -max 200.0 [get_ports bit_in]
set_input_delay  {*}$outside -clock_fall -min   2.0 [get_ports bit_in]

# The core's gates must settle before CLK falls, when SAMPLE lets the
# comparator fire.
set_output_delay {*}$outside -clock_fall -max $core_delay $core_outputs
set_output_delay {*}$outside -clock_fall -min 0.0         $core_outputs

set_output_delay {*}$outside -max $ready_delay [get_ports ready]
set_output_delay {*}$outside -min 0.0          [get_ports ready]

# rst_n is asserted at any time and released on a CLK falling edge into
# the synchroniser. Its paths keep a bound on the wire and no hold check.
set_max_delay $reset_bound -ignore_clock_latency \
    -from [get_ports rst_n] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports rst_n]

# rst_n also forces the outputs directly. OpenSTA subtracts an output delay
# from a path delay, so these bounds add it back.
set_max_delay [expr {$reset_bound + $core_delay}] -ignore_clock_latency \
    -from [get_ports rst_n] -to $core_outputs
set_max_delay [expr {$reset_bound + $ready_delay}] -ignore_clock_latency \
    -from [get_ports rst_n] -to [get_ports ready]
