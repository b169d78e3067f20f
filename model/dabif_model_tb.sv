// DABIF model runner

`define REAL_ARG(name) void'($value$plusargs(`"name=%f`", loop.name));
`define INT_ARG(name) void'($value$plusargs(`"name=%d`", loop.name));

module dabif_model_tb;

  dabif_model loop ();

  int    cycles = 16384;
  int    first_cycle = 0;
  int    first_measured = 0;
  real   x1_init = 0.0;
  real   x2_init = 0.0;
  real   s_init = 0.0;
  string replay_file;
  longint unsigned seed;

  initial begin

    // Read the block parameters and the stimulus
    `REAL_ARG(period)
    `REAL_ARG(w0)
    `REAL_ARG(g_in)
    `REAL_ARG(g_dac)
    `REAL_ARG(g_21)
    `REAL_ARG(g_12)
    `REAL_ARG(inverse_q1)
    `REAL_ARG(inverse_q2)
    `REAL_ARG(k1)
    `REAL_ARG(k2)
    `REAL_ARG(k0)
    `REAL_ARG(tau)
    `REAL_ARG(dac_level)
    `REAL_ARG(offset)
    `REAL_ARG(comparator)
    `REAL_ARG(excess)
    `REAL_ARG(limit)
    `REAL_ARG(amplitude)
    `REAL_ARG(frequency)
    `REAL_ARG(phase)
    `REAL_ARG(noise_rms)
    `REAL_ARG(burst_gain)
    `INT_ARG(burst_start)
    `INT_ARG(burst_length)
    `INT_ARG(substeps)
    void'($value$plusargs("cycles=%d", cycles));
    // The simulator writes the target of an unmatched $value$plusargs whose
    // format is built at run time, so each value lands only on a match
    foreach (loop.swing_points[k]) begin
      int millivolts;
      real value;
      millivolts = $rtoi(loop.swing_points[k] * 1000.0 + 0.5);
      if ($value$plusargs($sformatf("gain1_%0dmv=%%f", millivolts), value)) loop.gain1[k] = value;
      if ($value$plusargs($sformatf("gain2_%0dmv=%%f", millivolts), value)) loop.gain2[k] = value;
    end
    void'($value$plusargs("first_cycle=%d", first_cycle));
    void'($value$plusargs("first_measured=%d", first_measured));
    void'($value$plusargs("x1_init=%f", x1_init));
    void'($value$plusargs("x2_init=%f", x2_init));
    void'($value$plusargs("s_init=%f", s_init));
    if ($value$plusargs("seed=%d", seed)) loop.noise_state = seed ^ 64'h9E37_79B9_7F4A_7C15;
    if (cycles < 1 || cycles > 65536) begin
      $display("error: cycles must lie within 1 to 65536");
      $finish;
    end
    if (first_cycle < 0 || first_cycle >= cycles || first_measured < first_cycle) begin
      $display("error: first_cycle must lie within 0 to cycles - 1, and no later than first_measured");
      $finish;
    end

    // Load a bitstream to replay through the loop filter
    if ($value$plusargs("replay=%s", replay_file)) begin
      int handle, value;
      handle = $fopen(replay_file, "r");
      if (handle == 0) begin
        $display("error: cannot open %s", replay_file);
        $finish;
      end
      while (loop.replay_count < 65536 && $fscanf(handle, "%d", value) == 1) begin
        loop.replay_bits[loop.replay_count] = value;
        loop.replay_count++;
      end
      $fclose(handle);
      if (loop.replay_count == 0) begin
        $display("error: %s holds no bits", replay_file);
        $finish;
      end
    end

    // Run and report
    loop.x1 = x1_init;
    loop.x2 = x2_init;
    loop.s = s_init;
    loop.run(first_cycle, cycles, first_measured);
    $write("bits ");
    for (int n = first_measured; n < cycles; n++)
      $write("%0d", (loop.bits[n] > 0) ? 1 : 0);
    $write("\n");
    if ($test$plusargs("trace"))
      for (int n = first_cycle; n < cycles; n++)
        $display("state %0d %.12e %.12e %.12e", n, loop.x1_trace[n], loop.x2_trace[n], loop.s_trace[n]);
    $display("x1_peak_v = %.6e", loop.x1_peak);
    $display("x2_peak_v = %.6e", loop.x2_peak);
    $display("clipped_cycles = %0d", loop.clipped_cycles);
    $display("last_clipped_cycle = %0d", loop.last_clipped);
    $display("runaway = %0d", loop.runaway);
    $display("done");
    $finish;
  end

endmodule
