# ============================================================================
# sar_cal.sdc                   clock and derate of the trim search
# ============================================================================

current_design sar_cal

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clock_period 100.0
set io_fraction  0.2

create_clock -name clk -period $clock_period [get_ports clk]

# ----------------------------------------------------------------------------
# Inputs and outputs
# ----------------------------------------------------------------------------
set_input_delay  [expr {$clock_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
