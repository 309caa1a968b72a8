# ------------------------------------------------------------------------------
# sar_ctrl.sdc  timing constraints of sar_ctrl
# ------------------------------------------------------------------------------

current_design sar_ctrl

# ---- clock -------------------------------------------------------------------
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads -------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {dec rst_n}]

# Every output drives the input of one kit buffer in sar_analog, SAMP a buf_4.
set_load 0.005 [all_outputs]

# ---- inputs ------------------------------------------------------------------
# DEC comes from the comparator's SR latch, which holds while CLK is high and
# resolves while it is low. The latest change is the decision time after the
# falling edge (25 ns, plus the latch and its buffer).
set decision_ns 27.0
set_input_delay -clock clk -clock_fall -max $decision_ns [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.0          [get_ports dec]

# RST_N is released while CLK is low, as the testbenches do.
set_input_delay -clock clk -clock_fall -max $decision_ns [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.0          [get_ports rst_n]

# ---- outputs -----------------------------------------------------------------
# The plate drivers and the comparator gate must see their new values within
# 5 ns of the rising edge, so that the CDAC settles and CMPEN is steady before
# CLK falls. The words follow the same budget.
set output_budget_ns 5.0
set_output_delay -clock clk -max [expr {$clk_period - $output_budget_ns}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
