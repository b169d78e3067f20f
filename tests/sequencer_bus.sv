// DABIF logic with bused trim and thermometer ports

module dabif_logic_bus (
  input  logic        clk,
  input  logic        clk_gated,
  input  logic        en,
  input  logic        bias_ready,
  input  logic [3:0]  trim,
  output logic        clock_enable,
  output logic        integrator_reset,
  output logic        valid,
  output logic [14:0] therm
);

  dabif_logic logic_top (
    .clk, .clk_gated, .en, .bias_ready,
    .trim0 (trim[0]), .trim1 (trim[1]), .trim2 (trim[2]), .trim3 (trim[3]),
    .clock_enable, .integrator_reset, .valid,
    .therm0 (therm[0]), .therm1 (therm[1]), .therm2 (therm[2]), .therm3 (therm[3]),
    .therm4 (therm[4]), .therm5 (therm[5]), .therm6 (therm[6]), .therm7 (therm[7]),
    .therm8 (therm[8]), .therm9 (therm[9]), .therm10 (therm[10]), .therm11 (therm[11]),
    .therm12 (therm[12]), .therm13 (therm[13]), .therm14 (therm[14])
  );

endmodule
