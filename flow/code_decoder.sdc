# Code decoder timing

# Virtual register clock
# The code register sits behind the serial register interface and is clocked by the
# regulator controller's oscillator, a few MHz in a PMIC, so 10 MHz is taken as the
# fastest clock that could write it. The code is static, so no clock reaches the decoder.
set period 100.0
create_clock -name code_clock -period $period

# Launch from the code register
# Up to 40 % of the cycle goes to the register's clock-to-output and the route across the
# die. The minimum is 0, because the code can change right at the clock edge.
set_input_delay -clock code_clock -max [expr {0.4 * $period}] [all_inputs]
set_input_delay -clock code_clock -min 0.0 [all_inputs]
set_input_transition 1.0 [all_inputs]

# Arrive at the tap tree
# Another 40 % is kept for the route to the tap tree, so that all twelve selects settle in
# the cycle that wrote the code. The tree itself settles in microseconds and is not timed.
set_output_delay -clock code_clock -max [expr {0.4 * $period}] [all_outputs]
set_output_delay -clock code_clock -min 0.0 [all_outputs]

# Tree gates and wire
# S0 and SN0 each drive 32 switch gates of 1 um by 0.15 um and 15 fF of route, about 60 fF.
set_load 0.1 [all_outputs]

# Derate 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
