current_design mx_seq

set period 39.0625
set asynchronous [get_ports {RSTN RANGE HOLD}]
set buffer_input [lindex [get_lib_pins */sky130_fd_sc_hd__buf_4/A] 0]

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load [get_property $buffer_input capacitance] [all_outputs]
set_output_delay -clock CLK -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# RSTN, RANGE and HOLD have no relation to CLK. Every path from them, into a synchroniser or
# through gates to RNG, COMP and EHOLD, keeps a bound of half a period without clock latency and
# has no hold check.
set_max_delay -ignore_clock_latency [expr {0.5 * $period}] -from $asynchronous
set_false_path -hold -from $asynchronous
