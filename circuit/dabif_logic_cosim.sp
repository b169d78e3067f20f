* DABIF logic in co-simulation

* The synthesized gate netlist of dabif_logic runs in Icarus through d_cosim.
* The bridges switch at mid-rail and drive their nets with 100 ps edges, about
* what the kit's small output cells give into these gate loads.
.subckt dabif_logic vdd vss clk clk_gated en bias_ready trim0 trim1 trim2 trim3 clock_enable
+ integrator_reset valid therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14

.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model logic_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dabif_logic.vvp"]

ainputs [clk clk_gated en bias_ready trim0 trim1 trim2 trim3]
+ [d_clk d_clk_gated d_en d_bias_ready d_trim0 d_trim1 d_trim2 d_trim3] logic_in
alogic [d_clk d_clk_gated d_en d_bias_ready d_trim0 d_trim1 d_trim2 d_trim3]
+ [d_clock_enable d_integrator_reset d_valid d_therm0 d_therm1 d_therm2 d_therm3 d_therm4
+ d_therm5 d_therm6 d_therm7 d_therm8 d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14]
+ logic_gates
aoutputs [d_clock_enable d_integrator_reset d_valid d_therm0 d_therm1 d_therm2 d_therm3 d_therm4
+ d_therm5 d_therm6 d_therm7 d_therm8 d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14]
+ [clock_enable integrator_reset valid therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14] logic_out

.ends dabif_logic
