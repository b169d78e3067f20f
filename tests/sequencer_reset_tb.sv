// DABIF logic reset test

`timescale 1ns/1ps

module sequencer_reset_tb;

  localparam int  OUTPUTS = 18;
  localparam int  EDGES   = 16;
  localparam real PERIOD  = 125.0;

  // Inputs unknown at power-up, the kit's flip-flops too
  logic       clk = 1'bx;
  logic       clk_gated = 1'bx;
  logic       en = 1'bx;
  logic       bias_ready = 1'bx;
  logic [3:0] trim = 4'bxxxx;

  wire                clock_enable;
  wire                integrator_reset;
  wire                valid;
  wire [14:0]         therm;
  wire [OUTPUTS-1:0]  outputs = {therm, valid, integrator_reset, clock_enable};

  dabif_logic_bus dut (.*);

  function automatic string output_name(input int index);
    case (index)
      0:       return "clock_enable";
      1:       return "integrator_reset";
      2:       return "valid";
      default: return $sformatf("therm%0d", index - 3);
    endcase
  endfunction

  // Drive every trim code with the clocks stopped and count the outputs that
  // are unknown for any of them
  task automatic count_unknowns(input string phase, output int count);
    logic [OUTPUTS-1:0] unknown;
    unknown = '0;
    for (int code = 0; code < 16; code++) begin
      trim = code;
      #10;
      for (int index = 0; index < OUTPUTS; index++)
        if ($isunknown(outputs[index]))
          unknown[index] = 1'b1;
    end
    count = 0;
    for (int index = 0; index < OUTPUTS; index++)
      if (unknown[index]) begin
        count++;
        $display("sequencer_reset_tb: %s is unknown after %s", output_name(index), phase);
      end
    $display("sequencer_reset_tb: outputs after %s %b", phase, outputs);
    $display("sequencer_reset_tb: %0d unknown outputs after %s", count, phase);
  endtask

  int after_reset;
  int after_release;

  initial begin
    $display("sequencer_reset_tb: gate netlist, flip-flops unknown at start");
    #10;
    $display("sequencer_reset_tb: outputs before reset %b", outputs);

    // Apply reset with the clocks stopped
    clk = 1'b0;
    clk_gated = 1'b0;
    en = 1'b0;
    bias_ready = 1'b0;
    #10;
    count_unknowns("reset", after_reset);

    // Release and run both clocks
    // Every flip-flop must have left the unknown state by then, because the
    // counter reaches its valid count after 13 gated edges.
    en = 1'b1;
    bias_ready = 1'b1;
    #10;
    $display("sequencer_reset_tb: released, running %0d edges of clk and clk_gated", EDGES);
    repeat (EDGES) begin
      #(PERIOD / 2);
      clk = 1'b1;
      clk_gated = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      clk_gated = 1'b0;
    end
    #10;
    count_unknowns("release", after_release);

    $display("sequencer_reset_tb: done, %0d unknown outputs", after_reset + after_release);
    $finish;
  end

endmodule
