# DABIF logic constraints

set clk_period 125.0
set budget [expr {0.2 * $clk_period}]

# Clocks
# clk_gated is clk through the kit clock gate and its buffer outside this
# block, so it is a second clock in phase with clk.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name clk_gated -period $clk_period [get_ports clk_gated]

# Derate cells and nets by 5% at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Bound the reset tree and drop its removal checks.
# en and bias_ready clear every register asynchronously. The release reaches
# clk only through the two-stage synchronizer, and clk_gated is stopped then.
set_max_delay 10.0 -from [get_ports {en bias_ready}]
set_false_path -hold -from [get_ports {en bias_ready}]

# Give the trim decoder half a period.
# trim[3:0] is a static code, so its paths need only a loose bound.
set_max_delay [expr {$clk_period / 2}] -from [get_ports {trim0 trim1 trim2 trim3}] -to [get_ports therm*]
set_false_path -hold -from [get_ports {trim0 trim1 trim2 trim3}] -to [get_ports therm*]

# Budget the clock gate enable.
# The synchronizer and the clock gate both run on clk_buf, and the gate's
# Liberty hold of GATE against CLK is at most 0.112 ns at the fast corner. The
# 0.5 ns budget keeps the other 0.388 ns for skew between the two clock pins,
# which the macro's clock wiring does not bound yet.
set_output_delay -max $budget -clock clk [get_ports clock_enable]
set_output_delay -min -0.5 -clock clk [get_ports clock_enable]

# Budget the sequencer outputs
set_output_delay -max $budget -clock clk_gated [get_ports {integrator_reset valid}]
set_output_delay -min 0.0 -clock clk_gated [get_ports {integrator_reset valid}]
