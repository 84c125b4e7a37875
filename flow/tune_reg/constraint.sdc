# ==============================================================================
# constraint.sdc  Timing of tune_reg at 50 MHz
# ==============================================================================

current_design tune_reg

set clk_period 20.0
set clk_io_pct 0.2

# ---- clock -------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]

# ---- ports -------------------------------------------------------------------
set inputs [all_inputs -no_clocks]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock clk $inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.02 [all_outputs]

# ---- derate ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
