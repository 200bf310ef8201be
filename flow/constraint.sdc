# clotiq_encoder at 250 MHz
current_design clotiq_encoder

set period 4.0
create_clock -name clk -period $period [get_ports clk]

# The comparators are not timed to clk, so the inputs get a small share of the
# period and the thermometer register is the real sampling point.
set_input_delay [expr {0.2 * $period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
