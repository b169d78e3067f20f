// DABIF logic reset test

`timescale 1ns/1ps

module sequencer_reset_tb;

  localparam int OUTPUTS = 18;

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

  logic [OUTPUTS-1:0] unknown = '0;
  int                 count = 0;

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

    // Drive every trim code and mark outputs that stay unknown
    for (int code = 0; code < 16; code++) begin
      trim = code;
      #10;
      for (int index = 0; index < OUTPUTS; index++)
        if ($isunknown(outputs[index]))
          unknown[index] = 1'b1;
    end

    // Count and name them
    for (int index = 0; index < OUTPUTS; index++)
      if (unknown[index]) begin
        count++;
        $display("sequencer_reset_tb: %s is unknown after reset", output_name(index));
      end
    $display("sequencer_reset_tb: outputs after reset %b", outputs);
    $display("sequencer_reset_tb: done, %0d unknown outputs", count);
    $finish;
  end

endmodule
