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
     - ``startup`` bench (ramp with en high), and the ``sequencer`` bench: its testbench's supply-ramp case starts
       every flip-flop unknown, and its reset test counts the gate netlist's outputs left unknown after reset (0 of
       18).
   * - DR4
     - Comparing closed-loop first-integrator peaks of the model and the transistors is decided by chaos, so a correct
       model fails the 10% row about four times in ten.
     - Serious
     - The agreement bench replays the transistor run's bitstream and IF input through the model's loop filter.
     - ``agreement`` bench and the ``model_agreement`` row: 5.24% at tt (0.3721 V against 0.3536 V). The model's test
       ``replay-matches-closed-form`` feeds a known bitstream and checks the integrator waveform.
   * - DR5
     - A runaway bandpass loop still toggles near fs/8, and a clipped integrator passes the swing row, so the old
       stability figure could not fail.
     - Serious
     - Stability is the peak differential virtual-ground error of either OTA. The model counts cycles with an
       integrator at its output limit.
     - ``loop`` bench (``vg_error_mv``), and the model's ``eld_clipped_cycles``. The planted fault
       ``tests/faults/summer_x2_uncrossed.patch`` takes the model's peak SNDR at tt to 14.8 dB and the
       clipped-cycle count to 11234. One run of the ``loop`` bench at tt on a patched copy, outside CI, gave a
       virtual-ground error of 210 mV against the 50 mV limit, integrator swings of 1.12 V and a tone 6.7 dB off.
   * - DR6
     - The direct-path resistor needed by the 300 kOhm load floor puts 0.33 pF on the summer node, whose 55 ns time
       constant leaves the direct path 9% short at the next sample.
     - Serious
     - The direct path is driven from a one-tenth-swing tap, so its resistor is near 250 kOhm. The summer's measured
       time constant enters the coefficient solve.
     - ``summer`` bench (``tau_ns``), held by the project's row ``summer_tau`` at every corner and read by ``make
       coefficients``. Since the four-pole target (DR20) the node pole is set on purpose, see there.
   * - DR7
     - The plan's claimed temperature compensation of the notch does not exist under a constant-gm bias, and the worst
       notch error with a 10 mV comparator offset leaves the model at 42.0 to 43.3 dB.
     - Serious
     - Claim removed. Constant-ratio trim steps, a 5 mV (3 sigma) comparator offset budget, and 40 dB of OTA gain into
       the in-circuit load.
     - ``notch`` bench at every corner, ``ota`` bench (``gain_db``), ``comparator`` bench, and the ``model`` bench at
       every corner with each impairment at its measured value. The worst corner is slow_cold at 43.67 dB (DR26 for
       a part between codes).
   * - DR8
     - Twelve long transistor loop runs and faults that rerun a row at every corner exceed the CI time.
     - Serious
     - Each loop transient at tt is budgeted at 4 minutes and the model at 2 minutes a corner. Circuit faults aim at
       short benches.
     - The CPU time of one tt loop run is recorded under ``loop_runtime`` in ``signoff/pending``, and the CI run
       prints its own duration.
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
     - Trim range moved to 1.23 pF to 1.96 pF, in 3.14% steps since L3.
     - ``notch`` bench prints the chosen ``code`` at every corner. It picks 1 at slow_cold, 7 at tt and 14 at
       fast_hot, and 1 or 14 at the crossings (``doc/crossed_corners.md``).
   * - DR12
     - Rin and Rdac raise the first integrator's noise gain, and the OTA's phase lag can make its in-circuit Q
       negative.
     - Moderate
     - The model takes each integrator's Q, with its sign, from an AC run with its real loads.
     - The ``model`` bench prints ``q1``, ``q1_input`` and ``q2``. Both integrators lag slightly, with Q of -331 to
       -564 for the first and -137 to -154 for the second.
   * - DR13
     - At 0.5 um width the rppd width spread is about 6%, which the corners do not model.
     - Moderate
     - Coupling resistors at least 2 um wide. Half a trim step (1.56%) is left beyond the extreme corners at each end
       of the range, and a part further out still trims on code 0 or 15.
     - Read in ``circuit/dabif_resonator.sp`` (2 um coupling bars).
   * - DR14
     - A 3 ns decision at 1 mV with the input common mode at 0.54 V is unlikely at slow_cold.
     - Moderate
     - Decision budget of 10 ns at 1 mV at slow_cold.
     - ``comparator`` bench (``decision_ns``).

Second round
------------

After the first landing the plan gained a drawn core and a model, and its loop target changed. One reviewer for each
change read the requirements, the whole plan, both sets of locked limits and the tool notes, with the figures measured
on the first landing. The review of that landing itself read its netlists, benches and waveforms and ran its benches
at crossed corners and over longer records (L1 to L6).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - Magic writes each OTA finger as its own device (about 140 against 43 instances), which makes every loop run
       about 1.7 times slower and CI about 37 minutes.
     - Serious
     - The drawn OTA is simulated through the project's own capacitance-only extraction with identical parallel
       fingers merged into one instance with m (``layout/merge_fingers.tcl``, with its tests). The kit scales
       mismatch by the whole area, m included. Couplings under 0.1 fF (459 of 909, 10.5 fF of 1774 fF) are moved to
       ground at both ends (``layout/reduce_wiring.tcl``, with its tests), which made a loop run three times
       shorter.
     - ``loop_runtime`` in ``signoff/pending`` and the duration that ``.ci/run`` prints.
   * - DR16
     - The CMFB is shown stable into 2 pF only, while each integrator output's common-mode load is about 0.4 pF.
     - Moderate
     - The CMFB loop is opened inside the loaded resonator at every corner, with the smallest trim code.
     - ``cmfb_loaded`` bench and the project's row ``cmfb_loaded_pm`` (45 degrees or more). The crossover stays near
       9 MHz with 85 degrees or more at every corner, because the loop's dominant pole is not at the outputs.
   * - DR17
     - A forward-Euler step of Ts/64 in the model gives the resonator a Q of about -82.
     - Moderate
     - Exact closed-form state update between clock edges.
     - ``tests/model.test``: the free resonator holds its amplitude within 1e-12 over 256 cycles, and a replayed
       bitstream matches the closed form within 1e-11.
   * - DR18
     - The bin-by-bin spectrum sum costs about 2.4 s a 16384-sample record, over the model's time budget.
     - Moderate
     - FFT or Goertzel pass, delayed-excess sweeps only near the peak.
     - ``spectrum::windowed`` in ``tools/spectrum.tcl`` takes 0.06 s to 0.16 s a record (``tests/spectrum.test``).
       The model bench still takes about 4 minutes a corner, most of it in its block simulations, and this is listed
       as ``model_runtime`` in ``signoff/pending``.
   * - DR19
     - Two separate logic benches would leave one locked logic row unmeasured.
     - Moderate
     - One command bench ``sequencer`` prints both figures.
     - The ``logic_bench`` and ``logic_reset`` rows, both from ``sequencer``.
   * - DR20
     - The three-pole target reaches only 42.4 dB in the loop equations, 40.4 dB at the worst corner, against the
       42 dB row.
     - Serious
     - Four-pole target with its fourth pole from the summer node. A differential 113 fF cap_cmim across the summer
       nodes sets the pole, and the coefficient solve gives c0 = 0.588, c1 = 0.477, c2 = -0.673 for 38.3 ns (DR32).
     - ``make coefficients`` (residual 5.45e-3), the ``summer_tau`` row (38.3 ns at tt, 44.2 ns at slow_cold, 32.8 ns
       at fast_hot) and the loop rows at every corner. The model's peak SNDR is 43.67 dB to 44.17 dB over the
       corners, against 42.08 dB to 42.90 dB for the three-pole target with the same blocks, and 44.88 dB for the
       ideal loop, against the plan's 44.8 dB.
   * - DR21
     - A fourth summer tap from the DAC drivers does not converge and loads the node.
     - Moderate
     - Dropped. The summer pole supplies the same content.
     - Residual printed by ``make coefficients``.
   * - DR22
     - A 5 mV comparator offset closes most of the gap between the two targets at an exact notch.
     - Moderate
     - Targets are compared with the offset in the loop.
     - The ``model`` bench runs both targets with the 5 mV offset at every corner (datasheet).
   * - DR23
     - Pinning the x2 weight at 300 kOhm gives an x1 bar under the load floor when x1 is the larger weight.
     - Moderate
     - The solve pins the larger of the two weights and prints the loads.
     - ``make coefficients`` prints 422 kOhm and 300 kOhm for the x1 and x2 bars, and 80.9 kOhm and 75.1 kOhm as the
       integrators' loads, which the ``ota`` bench's 75 kOhm covers.
   * - DR24
     - A long record off the bin centre leaks into the neighbouring bins and reads 1.5 dB low.
     - Moderate
     - Coherent tone or a stated exclusion width.
     - The model's records carry a coherent tone, and ``spectrum::windowed`` counts four bins each side of the peak
       as tone, which its tests hold for a tone half a bin off centre.
   * - L1
     - The loop bench took its trim code from a table keyed by the supply, which is wrong at any crossed corner and
       for any mismatch sample.
     - Serious
     - The loop bench is a command bench that searches its own code at 27 C with the notch bench's procedure, for
       its own corner and sample, then runs at the corner's temperature. The resonator is the modulator's first
       instance, so the search and the loop draw the same mismatch for it.
     - ``tools/trim.tcl`` with ``tests/trim.test`` (18 cases), ``benches/notch_rig.tcl``, and the loop rows.
   * - L2
     - ``make`` ran nine loop transients.
     - Moderate
     - ``--samples 0``.
     - Read in the Makefile.
   * - L3
     - The notch missed 3% at ff, 85 C, 1.08 V with res and cap bcs (-3.08% held), and the half step plus the drift
       exceeded 3%.
     - Serious
     - The OTA's share of the drift at hot and low supply was cut. Its input pair had gone into triode there, and the
       input cascodes now take their gate from a tap 0.19 V below vdd. The bank was re-stepped to 3.14% with the
       range centred so that no corner or crossing picks code 0 or 15.
     - ``notch`` bench at every corner and crossing. The bound for any process between the corners is half a step
       plus the drift, listed as ``notch_trim_range`` in ``signoff/pending``.
   * - L4
     - The OTA's phase margin was 59.1 degrees at fast_hot with no fold-node wire load.
     - Moderate
     - 62.9 degrees or more on the schematic at every corner with 30 fF on each fold node and 10 fF on each cascode
       source, from 8 top-source fingers and 0.15 um PMOS cascodes. The drawn fold nodes carry 50 fF to 57 fF, and
       the extracted OTA keeps 64.9 degrees at fast_hot.
     - ``ota`` bench on the extracted OTA (``signoff/dabif_core.toml``).
   * - L5
     - The StrongARM kicks the summer node in common mode at each clock edge.
     - Note
     - None, it settles within about 3 mV before the next decision.
     - The model's agreement rows, 5.24% and 11 replayed decisions at tt with the kickback present on the
       transistors only.
   * - L6
     - A 1056-cycle loop run at slow_cold stopped with "timestep too small" after about 1018 cycles.
     - Moderate
     - The comparator's regenerative and latch nodes carry realistic wire loads. The stops fall at the start of
       rising clock edges, and one came back with the drawn core in a mismatch sample, so the loop bench repeats a
       run that ngspice stops this way with looser solver tolerances and prints each stop (``doc/failures.md``).
     - ``make long`` ran 1056 measured cycles to the end at each locked corner on the schematic, with the
       virtual-ground error at 6.2 mV or less, recorded in ``doc/failures.md``. The repeat's tolerances were
       tried on the failing deck cut to 60 cycles, and the repeat itself with a stand-in for ngspice.

Third round
-----------

After the drawn core, the model, the logic and the datasheet had landed, four reviewers who had no part in them each
read one part of the tree: the circuits and benches, the model and the headline figure, the logic with its flow and
the documents, and the CPU cost of the transistor loop. They reran benches and the model in copies, read waveforms of
a 93-cycle tt loop and profiled a 73-cycle loop deck.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - The SNDR took the strongest in-band bin as the tone. Under the planted summer fault the model at fast_hot fell
       into a limit cycle near fs/8 and read 65.62 dB with the input 115 dB down.
     - Serious
     - Every tone and SNDR is read at the input's own bin (``spectrum::measure`` and ``spectrum::windowed`` take the
       input frequency). A level fails when an integrator reaches its limit or runs away, or when its tone reads more
       than 1 dB from the input where the level's SNDR is 10 dB or more, and the peak is taken below the first failed
       level.
     - ``tests/spectrum.test`` (a square at fs/8 above a weaker input, both orders, missing and garbled
       frequencies). ``tests/model.test`` runs the x2 weight flipped with each corner's parameters, which fails at
       all three. The planted summer fault against ``model_sndr`` in the sign-off.
   * - DR26
     - The locked corners sit within 0.03% of a trim code at 27 C, so the headline was judged with no trim residual.
     - Serious
     - The model bench also runs each corner with the notch half a step (1.56%) off in the direction of its drift,
       both directions at tt, and prints ``residual_peak_sndr_db``, held to 42 dB by a row of the project's own.
       Three levers were tried (``doc/failures.md``).
     - Row ``model_sndr_between_codes``: 43.24 dB at tt and 42.34 dB at slow_cold, 41.74 dB at fast_hot, listed in
       ``signoff/pending``.
   * - DR27
     - With en tied high, bias_ready followed a 10 us supply ramp and valid rose at 0.82 V with the bias 10% to 14%
       low.
     - Serious
     - A supply detector in ``dabif_bias`` (a PMOS on a 3/8 tap of the VDD/2 divider, degenerated by 120 kOhm and
       loaded by copies of the core's NMOS) keeps the settling timer empty until the supply has passed about 0.94 V
       at tt. It draws nothing with en low.
     - The ``wake`` bench runs the 10 us ramp with en high before the two phases of en, at every corner, and
       ``wake_time`` and ``wake_bias`` take the worst of the three cases.
   * - DR28
     - The peak falls at 0 dBFS, where the OTA's gain falls with swing, while the model only clipped at the rail and
       no transistor run reached that level.
     - Serious
     - ``benches/model_swing.sp`` measures each loaded integrator's secant DC gain from 25 mV to 600 mV at the
       corner, and the model adds the leak of the lost gain to each integrator.
     - The model bench prints the table. ``make levels`` runs the transistor loop at 0 dBFS and -2 dBFS at each
       corner (datasheet).
   * - DR29
     - The agreement replay never exercised the summer, the direct path or the comparator.
     - Serious
     - The replay starts from the transistors' states at the first measured cycle, runs the summer with the direct
       path on, and counts the edges where the model's decision differs from the transistor bit while the
       transistor summer exceeds 5 mV.
     - Row ``agreement_decisions`` (22 edges or fewer). ``tests/model.test`` shows a flipped x2 weight and a removed
       direct path above that limit.
   * - DR30
     - The routed logic's hold slack came from two delay cells that the flow put on clock_enable. The committed gate
       netlist, which every bench simulates, had none and gave -0.39 ns at the fast corner against the 0.5 ns that
       the constraints ask of clock_enable.
     - Serious
     - The synthesis of the committed netlist puts two ``sg13g2_dlygate4sd3_1`` on clock_enable. The 0.5 ns budget
       stays: it is the clock gate's largest hold in the kit's fast Liberty (0.112 ns) plus 0.388 ns for skew on
       ``clk_buf``, which clocks both the synchronizer and the gate. ``flow/flow.tcl`` also times the committed
       netlist with the same constraints, corners and derate, prints the start and end of each worst path, and
       reports the worse of the two netlists. The ``sequencer`` bench also runs its testbench on the routed netlist.
     - Rows ``flow_setup`` and ``flow_hold``, the worse of the routed and committed netlists, which
       ``doc/results.md`` gives with their paths (in ``make flow`` here, 0.078 ns hold on the committed netlist at
       the fast corner from ``_59_/Q`` to the clock_enable port, and 9.378 ns setup on the committed netlist at the
       slow corner from bias_ready to ``_59_/RESET_B`` under its 10 ns limit), and ``logic_bench`` (RTL, gate and
       routed netlists).
   * - DR31
     - A loop run costs about 1,140 Newton iterations a period, and its retry fell back to reltol 1e-3.
     - Serious
     - Trapezoidal integration at reltol 1e-4, with a repeat on gear at the same reltol (slow_cold stops on
       trapezoidal during the bias start-up), and no retry at a looser reltol.
     - The loop rows at every corner and sample, ``loop_runtime`` in ``signoff/pending``, and the CI time that
       ``.ci/run`` prints.
   * - DR32
     - The direct-path tap's source resistance is 4.5 kOhm, not 24.75 kOhm, so c0 was 8% high.
     - Moderate
     - The bar is 270 kOhm, and the solve at the measured 38.3 ns gives c0 = 0.588, c1 = 0.477 and c2 = -0.673.
     - ``make coefficients`` (residual 5.45e-3) and the ``summer`` bench.
   * - DR33
     - In the loop and wake benches the co-simulation's output bridges drove int_rst and therm0 to therm14 straight
       into the capacitor banks' switches, ideal drivers into an analog block.
     - Serious
     - Each output bridge of ``circuit/dabif_logic_cosim.sp`` drives only the input of a kit buffer
       (``sg13g2_buf_1``) on the logic's supply, and the buffer drives the analog load, as the gate netlist's own
       output stage would. The wake bench also prints the clock to output of valid through that buffer.
     - The loop and wake rows at every corner, which simulate the buffers.
   * - DR34
     - The OTA rows were measured with an ideal 10 uA bias, while the bias block gives 7.18 uA at slow_cold and
       13.74 uA at fast_hot.
     - Moderate
     - The ``ota`` bench feeds its three OTAs from two bias blocks on their own supply, so the OTA's current stays
       apart, and prints the three bias currents.
     - Rows ``ota_ugf``, ``ota_pm`` and ``ota_cmfb_pm`` at every corner (``signoff sim`` runs here: 91.2 MHz and
       70.6 degrees at slow_cold with 7.18 uA, 139.8 MHz, 64.2 degrees and 82.6 degrees at fast_hot with
       13.74 uA).
   * - DR35
     - The reset test counted unknown outputs only just after reset, and still printed 0 with the counter's reset
       removed.
     - Moderate
     - The test also counts unknown outputs after en and bias_ready rise and 16 edges of both clocks, and the
       figure is the sum. The signal ``armed_n``, which is high when armed, is renamed ``armed``.
     - Row ``logic_reset``, and the planted fault ``tests/faults/sequencer_count_reset.patch``, which removes the
       counter's reset and must fail that row (2 unknown outputs after the release in a run of the fault here).
   * - DR36
     - The setup slack of 9.432 ns was the en to reset path under its 10 ns limit, not a clock path, and the
       retiming flip-flop's hold was judged by no row.
     - Moderate
     - The flow prints the start and end points of every worst path. The comparator bench's post script reads the
       largest hold of ``sg13g2_dfrbp_1`` (D against the rising CLK) from the kit's Liberty with
       ``tools/liberty.tcl`` and prints the comparator's clock to output less that hold.
     - Row ``retime_margin`` (0.1 ns or more at fast_hot, 0.840 ns in a ``signoff sim`` run here) and
       ``tests/liberty.test``.
   * - DR37
     - The README, the datasheet and the review table retyped the same figures, the README dropped ``wake_bias``,
       and the datasheet never addressed its reader.
     - Moderate
     - ``doc/results.tcl`` writes ``doc/results.md`` from the reports of ``signoff run`` on both configurations, with
       each row's limit, worst figure, corner, source and every corner's value, and the commit and date of the run.
       ``make test`` writes it to ``build/results.md`` and prints it. The README and the datasheet cite it and keep
       only the figures that no row makes, each with its run, and the datasheet is written as a user guide.
     - ``tests/results.test``, and ``doc/results.md`` from the CI run that it names.
   * - DR38
     - The datasheet quoted the SNDR to 0.3 dB, about one standard deviation.
     - Moderate
     - The model takes twelve input phases a level, and the spread over twelve seed sets is measured.
     - ``make records`` (``doc/model_records.txt``) and the datasheet.
   * - DR43
     - With en tied high, a supply ramp slower than about 12 us raised valid with the bias 5% to 9% low, because the
       bias current moved 25% to 34% per volt of supply and the detector let go near 0.9 V.
     - Serious
     - ``dabif_bias`` is rebuilt as a cascoded beta multiplier: PMOS cascodes on M3, M4 and the outputs, biased one
       Vsg and about 0.15 V below the supply, and an NMOS cascode on M2 whose gate is driven by a one-transistor
       amplifier that holds M2's drain. Every ratio is built from equal 4 um fingers. On the bias block the output
       stays within 0.3% from 0.85 V to 1.32 V at every locked corner (scratch sweeps of 0 V to 1.32 V, 2026-12-21).
       The wake bench runs ramps of 1 us and 10 us on the macro and of 100 us and 1 ms on the bias block with the
       sequencer's shortest delay after bias_ready (15 periods, checked on the macro's own ramps).
     - Rows ``wake_time`` and ``wake_bias`` (the worst of the four ramps and both phases of en, at worst 2.25 us and
       0.28% in the CI run of commit 82c7302) and ``supply_bias_flat`` (the output's largest departure from its value
       at the corner's supply, from the detector's release up to 1.32 V, at worst 0.35%) at every corner.
       ``make crossed`` runs them at six crossings (``doc/crossed_corners.md``), where the ramp that the old bias
       failed at ss, -40 C, 1.32 V now gives 0.43%.
   * - DR44
     - The detector's threshold sat at 1.029 V with a sigma of 22.7 mV at ss, 85 C, 1.08 V, so about 1% of parts never
       raised ready, and it had no hysteresis.
     - Serious
     - The detector is a PMOS diode and an NMOS diode in series, both long and of low density, whose current is
       mirrored against a copy of the bias: it trips at one Vsg plus one Vgs, the supply that the bias's own
       critical branch needs, so it follows the bias over process and temperature. A quarter more reference current
       while the supply is low gives 25 mV to 41 mV of hysteresis. The detector and the timer hang from a second
       mirror, so their edges stay off the core, and the detector reads a low supply while the kick is active.
     - ``signoff/dabif_supply.toml``: rows ``supply_threshold_mean`` (1020 mV or less) and
       ``supply_threshold_sigma`` (15 mV or less), which together hold the mean plus 4 sigma under 1080 mV, and
       ``supply_bias_flat_sampled``, each over 30 mismatch samples at ss and at ff, 85 C, 1.08 V with rppd and
       cap_cmim at bcs (952.3 mV and 8.1 mV at ss in the CI run of commit 82c7302, 15 sigma under 1.08 V). Row
       ``supply_hysteresis`` (20 mV or more, at least 24.6 mV) at every locked corner.
   * - DR45
     - DABIF4's two new bias legs take the bias from 36.6 uA to about 51 uA, over the 40 uA of the blocks table.
     - Moderate
     - DABIF4's bias budget is 55 uA, inside its 1.2 mW. The rebuilt DABIF bias draws 36.3 uA at tt with its two
       legs (``bias`` in ``make blocks`` of the CI run of commit 82c7302).
     - DABIF4's power row, once DABIF4 is built (*pending*: ``dabif4`` in ``signoff/pending``).
   * - DR46
     - ``loop_runtime`` said that slow_cold repeats on gear, while the README said that every loop run of the CI
       sign-off ran through on trapezoidal integration.
     - Moderate
     - ``loop_runtime`` and the README state what the logs of the last CI run show: in the run of commit 82c7302 all
       twelve loop transients (three corners, eight samples and the agreement run) printed one start and no stop, so
       none was repeated on gear. With the old bias, the CI run of 8ac10f2 had repeated slow_cold twice.
     - The loop and agreement benches print each transient they start and each stop, in CI's output.
   * - DR47
     - The datasheet's power-down and bit figures named no clock edges, its valid delay was the co-simulation's, and
       its notch bound predated the rebuilt bias.
     - Moderate
     - Edges stated, valid delay withdrawn, present notch figures.
     - Read in the datasheet.
