* DABIF logic in co-simulation

* The synthesized gate netlist of dabif_logic runs in Icarus through d_cosim.
* The input bridges switch at mid-rail. Every output reaches its analog load
* through a kit buffer (sg13g2_buf_1) on the logic's supply, as the gate
* netlist's own output stage would, so that no ideal bridge drives the
* capacitor banks' switches, the clock gate or the valid pin. The bridges
* drive only the buffers' inputs.
.subckt dabif_logic vdd vss clk clk_gated en bias_ready trim0 trim1 trim2 trim3 clock_enable
+ integrator_reset valid therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14

.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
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
+ [clock_enable_d integrator_reset_d valid_d therm0_d therm1_d therm2_d therm3_d therm4_d
+ therm5_d therm6_d therm7_d therm8_d therm9_d therm10_d therm11_d therm12_d therm13_d therm14_d]
+ logic_out

* Drive the outputs through kit buffers
xdrive_clock_enable clock_enable clock_enable_d vdd vss sg13g2_buf_1
xdrive_integrator_reset integrator_reset integrator_reset_d vdd vss sg13g2_buf_1
xdrive_valid valid valid_d vdd vss sg13g2_buf_1
xdrive_therm0 therm0 therm0_d vdd vss sg13g2_buf_1
xdrive_therm1 therm1 therm1_d vdd vss sg13g2_buf_1
xdrive_therm2 therm2 therm2_d vdd vss sg13g2_buf_1
xdrive_therm3 therm3 therm3_d vdd vss sg13g2_buf_1
xdrive_therm4 therm4 therm4_d vdd vss sg13g2_buf_1
xdrive_therm5 therm5 therm5_d vdd vss sg13g2_buf_1
xdrive_therm6 therm6 therm6_d vdd vss sg13g2_buf_1
xdrive_therm7 therm7 therm7_d vdd vss sg13g2_buf_1
xdrive_therm8 therm8 therm8_d vdd vss sg13g2_buf_1
xdrive_therm9 therm9 therm9_d vdd vss sg13g2_buf_1
xdrive_therm10 therm10 therm10_d vdd vss sg13g2_buf_1
xdrive_therm11 therm11 therm11_d vdd vss sg13g2_buf_1
xdrive_therm12 therm12 therm12_d vdd vss sg13g2_buf_1
xdrive_therm13 therm13 therm13_d vdd vss sg13g2_buf_1
xdrive_therm14 therm14 therm14_d vdd vss sg13g2_buf_1

.ends dabif_logic
