// DABIF logic top

module dabif_logic (
  input  logic clk,
  input  logic clk_gated,
  input  logic en,
  input  logic bias_ready,
  input  logic trim0,
  input  logic trim1,
  input  logic trim2,
  input  logic trim3,
  output logic clock_enable,
  output logic integrator_reset,
  output logic valid,
  output logic therm0,
  output logic therm1,
  output logic therm2,
  output logic therm3,
  output logic therm4,
  output logic therm5,
  output logic therm6,
  output logic therm7,
  output logic therm8,
  output logic therm9,
  output logic therm10,
  output logic therm11,
  output logic therm12,
  output logic therm13,
  output logic therm14
);

  // Scalar ports, so the SPICE subcircuit and the co-simulation keep one order
  logic [14:0] therm;

  dabif_sequencer sequencer (
    .clk, .clk_gated, .en, .bias_ready,
    .clock_enable, .integrator_reset, .valid
  );

  dabif_trim_decoder decoder (
    .trim ({trim3, trim2, trim1, trim0}),
    .therm
  );

  assign {therm14, therm13, therm12, therm11, therm10, therm9, therm8, therm7,
          therm6, therm5, therm4, therm3, therm2, therm1, therm0} = therm;

endmodule
