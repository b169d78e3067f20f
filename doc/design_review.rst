Design review
=============

The loop plan was reviewed before any circuit was designed. The reviewers read the requirements, the plan, the locked
limits and the tool notes, worked concrete cases through the plan by hand and with short behavioural runs of its loop
equations, and reported only faults that they could show. The table below keeps each finding, how the plan was changed,
and the bench, test or run that covers it in this tree. A cover marked *pending* is listed in ``signoff/pending`` and is
not run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Reset and trim switches with their channel at mid-rail get 0.54 V of gate drive at slow_cold, so short NMOS
       switches stay off and the integrators are never reset or trimmed.
     - Serious
     - Long-channel NMOS switches (L of 1 um) at the virtual-ground side, 15 small thermometer units, branch time
       constant under 1 ns and reset under 100 ns at slow_cold.
     - ``capbank`` bench (``branch_tau_ns``, ``reset_tau_ns``) at every corner. The ``wake`` bench prints the first
       integrator's swing during reset (``int1_reset_mv``).
   * - DR2
     - A free-running clock into about ten flip-flops draws about 2.3 uA at fast_hot, over the power-down limit before
       any leakage.
     - Serious
     - A kit clock gate stops every flip-flop except the enable synchronizer while en is low.
     - ``powerdown`` bench at fast_hot with the clock running (``idd_ua``).
   * - DR3
     - A supply ramp with en already high leaves the wake-up counter in a random state, and most states release the
       integrators and raise valid at once.
     - Serious
     - The bias raises ``ready`` once its start-up has let go, and the sequencer is reset asynchronously while en or
       ``ready`` is low.
     - ``startup`` bench (ramp with en high). The sequencer's Icarus reset test and its ramp case are *pending*.
   * - DR4
     - Comparing closed-loop first-integrator peaks of the model and the transistors is decided by chaos, so a correct
       model fails the 10% row about four times in ten.
     - Serious
     - The agreement bench replays the transistor run's bitstream and IF input through the model's loop filter.
     - *Pending* with the model.
   * - DR5
     - A runaway bandpass loop still toggles near fs/8, and a clipped integrator passes the swing row, so the old
       stability figure could not fail.
     - Serious
     - Stability is the peak differential virtual-ground error of either OTA. The model counts cycles with an
       integrator at its output limit.
     - ``loop`` bench (``vg_error_mv``). The planted fault with the x2 summer pair uncrossed is *pending* with the
       model, which it must fail.
   * - DR6
     - The direct-path resistor needed by the 300 kOhm load floor puts 0.33 pF on the summer node, whose 55 ns time
       constant leaves the direct path 9% short at the next sample.
     - Serious
     - The direct path is driven from a one-tenth-swing tap, so its resistor is near 270 kOhm. The summer's measured
       time constant enters the coefficient solve.
     - ``summer`` bench (``tau_ns``), read by ``make coefficients``. The node measures 16.3 ns at tt with the
       comparator in reset, over the 12 ns budget, so this budget is listed as open in ``signoff/pending``.
   * - DR7
     - The plan's claimed temperature compensation of the notch does not exist under a constant-gm bias, and the worst
       notch error with a 10 mV comparator offset leaves the model at 42.0 to 43.3 dB.
     - Serious
     - Claim removed. Constant-ratio trim steps, a 5 mV (3 sigma) comparator offset budget, and 40 dB of OTA gain into
       the in-circuit load.
     - ``notch`` bench at every corner, ``ota`` bench (``gain_db``), ``comparator`` bench. The worst-corner model run
       is *pending*.
   * - DR8
     - Twelve long transistor loop runs and faults that rerun a row at every corner exceed the CI time.
     - Serious
     - Each loop transient at tt is budgeted at 4 minutes and the model at 2 minutes a corner. Circuit faults aim at
       short benches.
     - The CPU time of one tt loop run is recorded in the README, and the CI run prints its own duration.
   * - DR9
     - En rising just after a clock edge adds a cycle, and a registered valid adds another, so wake-up reaches 3.0 us.
     - Moderate
     - Enable to valid is budgeted at 2.6 us for either phase of en against clk.
     - ``wake`` bench, both phases, prints the later (``valid_us``).
   * - DR10
     - With both DAC legs low in power-down, the IF source drives about 1.5 to 2 uA through Rin and Rdac to vss.
     - Moderate
     - Tri-state DAC and direct-path drivers that float in power-down.
     - ``powerdown`` bench (``if_input_na``). No DC path remains, and the IF input carries only the leakage of the
       floating OTA outputs, about 1 uA at fast_hot.
   * - DR11
     - The OTA's finite gain and bandwidth lower the notch by 3.5% to 4.5%, so the old trim search stopped at code 0
       with the notch still low at slow_cold.
     - Moderate
     - Trim range moved to 1.22 pF to 1.95 pF.
     - ``notch`` bench prints the chosen ``code`` at every corner. It picks 1 at slow_cold, 8 at tt and 15 at
       fast_hot, so the top end is reached at fast_hot and the finding stays open in ``signoff/pending``.
   * - DR12
     - Rin and Rdac raise the first integrator's noise gain, and the OTA's phase lag can make its in-circuit Q
       negative.
     - Moderate
     - The model takes each integrator's Q, with its sign, from an AC run with its real loads.
     - *Pending* with the model.
   * - DR13
     - At 0.5 um width the rppd width spread is about 6%, which the corners do not model.
     - Moderate
     - Coupling resistors at least 2 um wide, and 2% of the trim range kept for the width spread.
     - Read in ``circuit/dabif_resonator.sp`` (2 um coupling bars).
   * - DR14
     - A 3 ns decision at 1 mV with the input common mode at 0.54 V is unlikely at slow_cold.
     - Moderate
     - Decision budget of 10 ns at 1 mV at slow_cold.
     - ``comparator`` bench (``decision_ns``).
