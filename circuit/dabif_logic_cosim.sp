* DABIF logic in co-simulation

* The synthesized gate netlist of dabif_logic runs in Icarus through d_cosim.
* The input bridges switch at mid-rail. Every output is driven by a kit
* inverter on the logic's supply, never by an ideal bridge, and the gate
* netlist drives these nets from cells of the same strength. The output
* bridges drive the complement, so that one inverter restores the level with
* two transistors, half those of a kit buffer, because each one is evaluated
* at every Newton iteration of the loop.
.subckt dabif_logic vdd vss clk clk_gated en bias_ready trim0 trim1 trim2 trim3 clock_enable
+ integrator_reset valid therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14

.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model logic_out_inverted dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p)
.model logic_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dabif_logic.vvp"]

* Run the gate netlist in Icarus
ainputs [clk clk_gated en bias_ready trim0 trim1 trim2 trim3]
+ [d_clk d_clk_gated d_en d_bias_ready d_trim0 d_trim1 d_trim2 d_trim3] logic_in
alogic [d_clk d_clk_gated d_en d_bias_ready d_trim0 d_trim1 d_trim2 d_trim3]
+ [d_clock_enable d_integrator_reset d_valid d_therm0 d_therm1 d_therm2 d_therm3 d_therm4
+ d_therm5 d_therm6 d_therm7 d_therm8 d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14]
+ logic_gates
aoutputs [d_clock_enable d_integrator_reset d_valid d_therm0 d_therm1 d_therm2 d_therm3 d_therm4
+ d_therm5 d_therm6 d_therm7 d_therm8 d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14]
+ [clock_enable_n integrator_reset_n valid_n therm0_n therm1_n therm2_n therm3_n therm4_n
+ therm5_n therm6_n therm7_n therm8_n therm9_n therm10_n therm11_n therm12_n therm13_n therm14_n]
+ logic_out_inverted

* Drive the outputs from kit inverters
xdrive_clock_enable clock_enable clock_enable_n vdd vss sg13g2_inv_1
xdrive_integrator_reset integrator_reset integrator_reset_n vdd vss sg13g2_inv_1
xdrive_valid valid valid_n vdd vss sg13g2_inv_1
xdrive_therm0 therm0 therm0_n vdd vss sg13g2_inv_1
xdrive_therm1 therm1 therm1_n vdd vss sg13g2_inv_1
xdrive_therm2 therm2 therm2_n vdd vss sg13g2_inv_1
xdrive_therm3 therm3 therm3_n vdd vss sg13g2_inv_1
xdrive_therm4 therm4 therm4_n vdd vss sg13g2_inv_1
xdrive_therm5 therm5 therm5_n vdd vss sg13g2_inv_1
xdrive_therm6 therm6 therm6_n vdd vss sg13g2_inv_1
xdrive_therm7 therm7 therm7_n vdd vss sg13g2_inv_1
xdrive_therm8 therm8 therm8_n vdd vss sg13g2_inv_1
xdrive_therm9 therm9 therm9_n vdd vss sg13g2_inv_1
xdrive_therm10 therm10 therm10_n vdd vss sg13g2_inv_1
xdrive_therm11 therm11 therm11_n vdd vss sg13g2_inv_1
xdrive_therm12 therm12 therm12_n vdd vss sg13g2_inv_1
xdrive_therm13 therm13 therm13_n vdd vss sg13g2_inv_1
xdrive_therm14 therm14 therm14_n vdd vss sg13g2_inv_1

.ends dabif_logic
