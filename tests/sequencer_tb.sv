// DABIF wake-up sequencer testbench

`timescale 1ns/1ps

module sequencer_tb;

  // Architecture figures
  localparam real PERIOD         = 125.0;
  localparam real BIAS_DELAY     = 500.0;
  localparam real WAKE_LIMIT     = 2600.0;
  localparam int  RELEASE_CYCLES = 7;
  localparam int  VALID_CYCLES   = 6;

  // Bench timing
  localparam real RAMP_TIME = 300.0;
  localparam real SETTLE    = 1.0;
  localparam real SKEW      = 0.001;
  localparam real OFF_TIME  = 1000.0;
  localparam int  MESSAGES  = 20;

`ifdef ROUTED
  localparam string BUILD = "routed netlist";
`elsif GATES
  localparam string BUILD = "gate netlist";
`else
  localparam string BUILD = "RTL";
`endif

  // Stimulus
  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic       supply_on = 1'b0;
  logic       bias_ok = 1'b1;
  logic [3:0] trim = 4'd7;

  always #(PERIOD / 2) clk = ~clk;

  // Sequencer outputs
  wire        clock_enable;
  wire        integrator_reset;
  wire        valid;
  wire [14:0] therm;

  // Bias model
  // The ready flag is unknown until the supply is up, then rises a fixed time
  // after en and falls at once. The inertial delay drops en pulses shorter
  // than the start-up.
  wire bias_start;
  wire bias_ready;
  assign #(BIAS_DELAY, 0) bias_start = en & bias_ok & supply_on;
  assign bias_ready = supply_on ? bias_start : 1'bx;

  // Clock gate model, a latch open while clk is low as in sg13g2_lgcp_1
  logic gate_open;
  wire  clk_gated;
  always @(clk or clock_enable)
    if (!clk) gate_open <= clock_enable;
  assign clk_gated = clk & gate_open;

  // Device under test
  dabif_logic_bus dut (.*);

  // Failure count
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MESSAGES)
      $display("sequencer_tb: FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    if (failures == MESSAGES)
      $display("sequencer_tb: further failures are counted, not printed");
  endtask

  function automatic bit armed();
    return en === 1'b1 && bias_ready === 1'b1;
  endfunction

  function automatic bit held();
    return en === 1'b0 || bias_ready === 1'b0;
  endfunction

  // Wake-up record, restarted whenever the sequencer is held
  int  gated_edges = 0;
  int  stray_edges = 0;
  int  release_edge = 0;
  int  valid_edge = 0;
  real valid_time = 0.0;
  real request_time = 0.0;

  always @(en or bias_ready)
    if (!armed()) begin
      gated_edges  = 0;
      release_edge = 0;
      valid_edge   = 0;
    end

  // Check the outputs after each gated edge against the two counts
  always @(posedge clk_gated) begin : gated_edge
    real edge_time;
    edge_time = $realtime;
    if (held()) begin
      stray_edges++;
      fail("clk_gated rose while en or bias_ready is low");
    end else if (armed()) begin
      gated_edges++;
      #SETTLE;
      if (armed()) begin
        if (integrator_reset !== (gated_edges <= RELEASE_CYCLES))
          fail($sformatf("integrator_reset is %b after gated edge %0d", integrator_reset, gated_edges));
        if (valid !== (gated_edges > RELEASE_CYCLES + VALID_CYCLES))
          fail($sformatf("valid is %b after gated edge %0d", valid, gated_edges));
        if (release_edge == 0 && integrator_reset === 1'b0) begin
          release_edge = gated_edges;
        end
        if (valid_edge == 0 && valid === 1'b1) begin
          valid_edge = gated_edges;
          valid_time = edge_time;
        end
      end
    end
  end

  // Check the invariants a picosecond after any change.
  // Outputs of the zero-delay gate netlist can take intermediate values within
  // one time step, so the check waits for them to settle.
  always @(en or bias_ready or clock_enable or integrator_reset or valid) begin
    #SKEW;
    if (valid === 1'b1 && integrator_reset !== 1'b0)
      fail("valid is high while integrator_reset is not low");
    if (valid === 1'b1 && !armed())
      fail("valid is high while en or bias_ready is not high");
    if (held() && {clock_enable, integrator_reset, valid} !== 3'b010)
      fail($sformatf("held, but clock_enable %b, integrator_reset %b, valid %b",
                     clock_enable, integrator_reset, valid));
  end

  // Check that valid rises only after the release
  always @(valid) begin
    #SKEW;
    if (valid === 1'b1 && release_edge == 0)
      fail("valid rose before the integrators were released");
  end

  // Check the gated clock for unknowns once the bias flag is known
  always @(posedge clk) begin
    #SKEW;
    if ((armed() || held()) && clk_gated !== 1'b0 && clk_gated !== 1'b1)
      fail("clk_gated is unknown");
  end

  // Raise en a given time after a rising clock edge
  task automatic enable_after_edge(input real offset);
    @(posedge clk);
    #offset;
    en = 1'b1;
    request_time = $realtime;
  endtask

  // Wait for valid and report the wake-up
  task automatic expect_wake(input string label);
    while (valid !== 1'b1 && $realtime < request_time + WAKE_LIMIT + 2 * PERIOD)
      #1;
    #(2 * SETTLE);
    if (valid_edge == 0) begin
      fail($sformatf("%s: valid did not rise within %0.1f us", label, (WAKE_LIMIT + 2 * PERIOD) / 1000.0));
    end else begin
      $display("sequencer_tb: %s: released at gated edge %0d, valid at gated edge %0d, %0.3f us after the request",
               label, release_edge, valid_edge, (valid_time - request_time) / 1000.0);
      if (valid_time - request_time > WAKE_LIMIT)
        fail($sformatf("%s: valid %0.3f us after the request", label, (valid_time - request_time) / 1000.0));
    end
  endtask

  // Wait for a given gated edge, bounded by the wake-up limit
  task automatic await_edge(input int target);
    while (gated_edges < target && $realtime < request_time + WAKE_LIMIT)
      #1;
    if (gated_edges < target)
      fail($sformatf("gated edge %0d never came", target));
  endtask

  // Hold en low and count gated edges meanwhile
  task automatic stay_off(input string label, input real duration);
    int earlier;
    earlier = stray_edges;
    #SKEW;
    $display("sequencer_tb: %s: clock_enable %b, integrator_reset %b, valid %b at once",
             label, clock_enable, integrator_reset, valid);
    #(duration - SKEW);
    $display("sequencer_tb: %s: %0d gated edges in %0.1f us off", label, stray_edges - earlier, duration / 1000.0);
  endtask

  // Stop a run whose cases never finish, because the clock never stops
  initial begin
    #100000;
    $fatal(1, "sequencer_tb: the cases did not finish within 100 us");
  end

  initial begin
    $display("sequencer_tb: %s", BUILD);

    // Ramp the supply with en high and every flip-flop unknown
    $display("sequencer_tb: case 1, supply ramp with en high");
    #(RAMP_TIME - SETTLE);
    $display("sequencer_tb: supply ramp: clock_enable %b, integrator_reset %b, valid %b before the ramp ends",
             clock_enable, integrator_reset, valid);
    #SETTLE;
    supply_on = 1'b1;
    request_time = $realtime;
    #SKEW;
    $display("sequencer_tb: supply ramp: clock_enable %b, integrator_reset %b, valid %b after the ramp",
             clock_enable, integrator_reset, valid);
    expect_wake("supply ramp");

    // Raise en just after a clock edge
    $display("sequencer_tb: case 2, en rises 5 ns after a clock edge");
    en = 1'b0;
    #OFF_TIME;
    enable_after_edge(5.0);
    expect_wake("en after edge");

    // Raise en just before a clock edge
    $display("sequencer_tb: case 3, en rises 5 ns before a clock edge");
    en = 1'b0;
    #OFF_TIME;
    enable_after_edge(PERIOD - 5.0);
    expect_wake("en before edge");

    // Drop en while the integrators are held
    $display("sequencer_tb: case 4, en falls during the integrator reset");
    en = 1'b0;
    #OFF_TIME;
    enable_after_edge(30.0);
    await_edge(4);
    #20;
    en = 1'b0;
    stay_off("en low at gated edge 4", OFF_TIME);
    enable_after_edge(30.0);
    expect_wake("restart after edge 4");

    // Drop en after the release, before valid
    $display("sequencer_tb: case 5, en falls between the release and valid");
    en = 1'b0;
    #OFF_TIME;
    enable_after_edge(30.0);
    await_edge(RELEASE_CYCLES + 3);
    #80;
    en = 1'b0;
    stay_off("en low at gated edge 10", OFF_TIME);
    enable_after_edge(80.0);
    expect_wake("restart after edge 10");

    // Drop bias_ready with en high
    $display("sequencer_tb: case 6, bias_ready falls while enabled");
    @(posedge clk);
    #40;
    bias_ok = 1'b0;
    stay_off("bias_ready low", OFF_TIME);
    bias_ok = 1'b1;
    request_time = $realtime;
    expect_wake("bias restart");

    // Power down while clk is high and keep the clock running
    $display("sequencer_tb: case 7, power-down with the clock running");
    @(posedge clk);
    #20;
    en = 1'b0;
    stay_off("power-down", 16 * PERIOD);

    // Sweep the trim decoder
    $display("sequencer_tb: case 8, trim decoder");
    for (int code = 0; code < 16; code++) begin
      trim = code;
      #10;
      if (therm !== 15'((1 << code) - 1))
        fail($sformatf("trim %0d gives therm %b", code, therm));
    end

    $display("sequencer_tb: done, %0d failures", failures);
    $finish;
  end

endmodule
