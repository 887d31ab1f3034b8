# CLOCK
create_clock -name CLK -period 62.5 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_input_transition 1.0 [get_ports CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {EN CMP_P}]

# The latch decides within 20 ns of LCLK rising, which follows the CLK fall through this block's
# gate and the level buffers. The 5 ns above 20 ns covers that gate and the buffers both ways.
# CMP_P holds its value from one decision to the next, so its earliest change is the CLK fall.
set_input_delay -clock CLK -clock_fall -max 25 [get_ports CMP_P]
set_input_delay -clock CLK -clock_fall -min 0 [get_ports CMP_P]

# EN is asynchronous and its release is synchronised by two registers. Its path to every reset
# pin is bounded to half a period so that all registers leave reset in the same cycle, and it
# has no hold check. The input delay only names its clock.
set_input_delay -clock CLK 0 [get_ports EN]
set_max_delay 31.25 -ignore_clock_latency -from [get_ports EN]
set_false_path -hold -from [get_ports EN]

# OUTPUTS
# Every output crosses to VDDA through a level-compatible buffer before the analog. The 5 ns
# budget is that buffer and the wire to it, and 20 fF its input and the wire.
set_output_delay -clock CLK 5 [all_outputs]
set_load 0.020 [all_outputs]
