// DABIF wake-up sequencer

module dabif_sequencer (
  input  logic clk,
  input  logic clk_gated,
  input  logic en,
  input  logic bias_ready,
  output logic clock_enable,
  output logic integrator_reset,
  output logic valid
);

  localparam int unsigned RELEASE_COUNT = 7;
  localparam int unsigned VALID_COUNT   = 13;

  // Hold everything in reset while the macro is off or the bias is starting.
  // The gate is asynchronous on purpose, so a supply ramp with en already high
  // cannot leave the counter in a random state.
  logic armed;
  assign armed = en & bias_ready;

  // Synchronize the arm signal on the free-running clock
  logic arm_first;
  always_ff @(posedge clk or negedge armed)
    if (!armed) {clock_enable, arm_first} <= 2'b00;
    else          {clock_enable, arm_first} <= {arm_first, 1'b1};

  // Count gated cycles up to the valid point
  logic [3:0] count;
  always_ff @(posedge clk_gated or negedge armed)
    if (!armed)                  count <= '0;
    else if (count != VALID_COUNT) count <= count + 4'd1;

  // Release the integrators, then flag valid data
  logic integrate;
  always_ff @(posedge clk_gated or negedge armed)
    if (!armed) begin
      integrate <= 1'b0;
      valid     <= 1'b0;
    end else begin
      integrate <= (count >= RELEASE_COUNT);
      valid     <= (count == VALID_COUNT);
    end

  assign integrator_reset = ~integrate;

endmodule
