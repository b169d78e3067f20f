// DABIF real-number loop model

module dabif_model;

  // Loop states, differential volts: integrators x1 and x2, summer node s.
  // Time is counted in clock periods (Ts = 1).
  //
  //   x1' = Ts (g_in u + g_dac d + g_21 x2 - w0/Q1 x1 - G1 (1/A1(x1) - 1/A1(0)) x1)
  //   x2' = Ts (g_12 x1 - w0/Q2 x2 - G2 (1/A2(x2) - 1/A2(0)) x2)
  //   s'  = Ts (k1 x1 + k2 x2 + k0 q - s) / tau
  //   y[n] = sign(s(n) + offset),  d = L y on [n+D, n+1+D),  q = y on [n+tc, n+1+tc)
  //
  // Ai(x) is the loaded OTA's DC gain at a differential output x, and Gi the
  // sum of the integrator's input gains (G1 = |g_in| + |g_dac| + |g_21|,
  // G2 = |g_12|). The virtual-ground error x/A(x) leaks through the input
  // resistors, and the small-signal part of that leak is already in Q.

  // Block parameters, SI units
  real period      = 125e-9;
  real w0          = 6.283185307179586e6;  // frequency at which Q is defined
  real g_in        = 0.0;   // integrator 1 from the IF input, rad/s
  real g_dac       = 0.0;   // integrator 1 from the DAC, rad/s
  real g_21        = 0.0;   // integrator 1 from x2, rad/s
  real g_12        = 0.0;   // integrator 2 from x1, rad/s
  real inverse_q1  = 0.0;
  real inverse_q2  = 0.0;
  real k1          = 0.0;   // summer DC weights, signed
  real k2          = 0.0;
  real k0          = 0.0;   // summer node step per direct-path bit, V
  real tau         = 38e-9;
  real dac_level   = 1.2;   // dacp - dacn for a high bit, V
  real offset      = 0.0;   // comparator offset at the summer node, V
  real comparator  = 2.5e-9; // clock to direct-path change
  real excess      = 126e-9; // clock to DAC change, one period plus the retiming
  real limit       = 1e9;   // integrator output limit, differential V

  // Loaded DC gain against differential output swing, V/V
  real swing_points[7] = '{0.025, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6};
  real gain1[7] = '{1e9, 1e9, 1e9, 1e9, 1e9, 1e9, 1e9};
  real gain2[7] = '{1e9, 1e9, 1e9, 1e9, 1e9, 1e9, 1e9};

  // Stimulus
  real amplitude   = 0.0;   // IF input, differential peak V
  real frequency   = 1e6;
  real phase       = 0.0;
  real noise_rms   = 0.0;   // input noise held over each period, V
  real burst_gain  = 1.0;   // input gain from burst_start for burst_length cycles
  int  burst_start = -1;
  int  burst_length = 0;
  int  substeps    = 32;

  // Replayed bitstream; the loop runs closed when replay_count is 0
  int  replay_count = 0;
  int  replay_bits[0:65535];

  // Results
  real x1 = 0.0, x2 = 0.0, s = 0.0;
  int  bits[0:65535];
  real x1_trace[0:65535];
  real x2_trace[0:65535];
  real s_trace[0:65535];
  real x1_peak, x2_peak;
  int  clipped_cycles;
  int  last_clipped;
  int  runaway;
  bit  measuring;

  // Generator of the seeded input noise (xorshift64 and Box-Muller)
  longint unsigned noise_state = 64'h9E37_79B9_7F4A_7C15;

  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real magnitude(real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Inverse gain at a swing, interpolated, and held beyond the table
  function automatic real inverse_gain(real gain[7], real swing);
    real x;
    x = magnitude(swing);
    if (x <= swing_points[0]) return 1.0 / gain[0];
    for (int k = 1; k < 7; k++)
      if (x <= swing_points[k])
        return 1.0 / gain[k-1] + (1.0 / gain[k] - 1.0 / gain[k-1])
               * (x - swing_points[k-1]) / (swing_points[k] - swing_points[k-1]);
    return 1.0 / gain[6];
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // Exact update over one substep of length h: z <- E z + F b
  real a[3][3];

  task automatic build_system();
    a[0][0] = -period * w0 * inverse_q1;
    a[0][1] =  period * g_21;
    a[0][2] =  0.0;
    a[1][0] =  period * g_12;
    a[1][1] = -period * w0 * inverse_q2;
    a[1][2] =  0.0;
    a[2][0] =  period * k1 / tau;
    a[2][1] =  period * k2 / tau;
    a[2][2] = -period / tau;
  endtask

  // Sum the series for exp(A h) and its integral; |A h| stays near 0.1
  task automatic discretize(input real h, output real e[3][3], output real f[3][3]);
    real term[3][3];
    real next[3][3];
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) begin
        term[i][j] = (i == j) ? 1.0 : 0.0;
        e[i][j] = term[i][j];
        f[i][j] = term[i][j] * h;
      end
    for (int k = 1; k <= 16; k++) begin
      for (int i = 0; i < 3; i++)
        for (int j = 0; j < 3; j++) begin
          next[i][j] = 0.0;
          for (int m = 0; m < 3; m++)
            next[i][j] += term[i][m] * a[m][j] * h / k;
        end
      for (int i = 0; i < 3; i++)
        for (int j = 0; j < 3; j++) begin
          term[i][j] = next[i][j];
          e[i][j] += term[i][j];
          f[i][j] += term[i][j] * h / (k + 1);
        end
    end
  endtask

  function automatic real input_at(real t, int cycle);
    real gain;
    gain = (burst_start >= 0 && cycle >= burst_start && cycle < burst_start + burst_length)
           ? burst_gain : 1.0;
    return gain * amplitude * $sin(6.283185307179586 * frequency * period * t + phase);
  endfunction

  // Bit that drives a path at time t, for a path that follows the decision
  // of edge m from m + delay
  function automatic int bit_at(real t, real delay);
    int m;
    m = $rtoi($floor(t - delay + 1e-9));
    if (replay_count > 0)
      return (m >= 0 && m < replay_count) ? replay_bits[m] : -1;
    return (m >= 0) ? bits[m] : -1;
  endfunction

  // Segments of a period between the DAC and direct-path changes, each
  // with its substep count and exact update
  real segment_length[3];
  int  segment_steps[3];
  real segment_e[3][3][3];
  real segment_f[3][3][3];

  task automatic prepare_segment(input int index, input real length);
    real e[3][3];
    real f[3][3];
    segment_length[index] = length;
    segment_steps[index] = (length <= 0.0) ? 0 : $rtoi($ceil(length * substeps - 1e-9));
    if (length > 0.0 && segment_steps[index] < 1) segment_steps[index] = 1;
    if (segment_steps[index] == 0) return;
    discretize(length / segment_steps[index], e, f);
    segment_e[index] = e;
    segment_f[index] = f;
  endtask

  // Advance every state over one segment of a period
  task automatic advance(inout real t, input int index, input int cycle, input real noise,
                         inout int clipped);
    real h, u, d, q, b0, b2, z0, z1, z2;
    real e[3][3];
    real f[3][3];
    if (segment_steps[index] == 0) return;
    h = segment_length[index] / segment_steps[index];
    e = segment_e[index];
    f = segment_f[index];
    d = dac_level * bit_at(t + 0.5 * h, excess / period);
    q = bit_at(t + 0.5 * h, comparator / period);
    for (int step = 0; step < segment_steps[index]; step++) begin
      u = input_at(t + 0.5 * h, cycle) + noise;
      b0 = period * (g_in * u + g_dac * d);
      b2 = period * k0 * q / tau;
      z0 = e[0][0] * x1 + e[0][1] * x2 + e[0][2] * s + f[0][0] * b0 + f[0][2] * b2;
      z1 = e[1][0] * x1 + e[1][1] * x2 + e[1][2] * s + f[1][0] * b0 + f[1][2] * b2;
      z2 = e[2][0] * x1 + e[2][1] * x2 + e[2][2] * s + f[2][0] * b0 + f[2][2] * b2;

      // Add the leak of the gain lost at large swing
      x1 = z0 - period * h * (magnitude(g_in) + magnitude(g_dac) + magnitude(g_21))
                * (inverse_gain(gain1, x1) - 1.0 / gain1[0]) * x1;
      x2 = z1 - period * h * magnitude(g_12) * (inverse_gain(gain2, x2) - 1.0 / gain2[0]) * x2;
      s  = z2;
      t += h;

      // Clip each integrator at its output limit
      if (x1 > limit)  begin x1 = limit;  clipped = 1; end
      if (x1 < -limit) begin x1 = -limit; clipped = 1; end
      if (x2 > limit)  begin x2 = limit;  clipped = 1; end
      if (x2 < -limit) begin x2 = -limit; clipped = 1; end
      if (measuring) begin
        if (magnitude(x1) > x1_peak) x1_peak = magnitude(x1);
        if (magnitude(x2) > x2_peak) x2_peak = magnitude(x2);
      end
    end
  endtask

  // Run the loop from cycle first_cycle up to cycles, measuring from cycle
  // first_measured. A replay may start late from states taken off the
  // transistors, so time still counts from cycle 0.
  task automatic run(input int first_cycle, input int cycles, input int first_measured);
    real t, noise, event_dac, event_direct, first_event, second_event;
    int  clipped;
    build_system();
    event_dac = (excess / period) - $floor(excess / period);
    event_direct = (comparator / period) - $floor(comparator / period);
    first_event = (event_dac < event_direct) ? event_dac : event_direct;
    second_event = (event_dac < event_direct) ? event_direct : event_dac;
    prepare_segment(0, first_event);
    prepare_segment(1, second_event - first_event);
    prepare_segment(2, 1.0 - second_event);
    x1_peak = 0.0;
    x2_peak = 0.0;
    clipped_cycles = 0;
    last_clipped = -1;
    runaway = 0;
    t = first_cycle;
    for (int n = first_cycle; n < cycles; n++) begin

      // Decide on the rising edge
      bits[n] = (s + offset >= 0.0) ? 1 : -1;
      x1_trace[n] = x1;
      x2_trace[n] = x2;
      s_trace[n] = s;

      // Integrate across the DAC and direct-path changes
      measuring = (n >= first_measured);
      noise = noise_rms * gaussian();
      clipped = 0;
      advance(t, 0, n, noise, clipped);
      advance(t, 1, n, noise, clipped);
      advance(t, 2, n, noise, clipped);
      t = n + 1;

      if (n >= first_measured) clipped_cycles += clipped;
      if (clipped != 0) last_clipped = n;
      if (magnitude(x1) > 1e6 || magnitude(x2) > 1e6) runaway = 1;
    end
  endtask

endmodule
