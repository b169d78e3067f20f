# Design failures

Each entry is a failure met while the blocks were designed or joined, with its cause and the fix that stands in the
tree now.

## Bias

- **Beta-multiplier resistor a million times too long.** Its length was written as a resistance over the sheet value
  without the micrometre scale, so the core never reached its design point. The bar is now drawn at 1 um by 82 um
  (about 21 kOhm).
- **108 uA in power-down.** The feedback PMOS of the Schmitt trigger had its body on vss, which forward-biased the
  well. Its body is now on vdd.
- **ready far too early.** A 2 uA copy of the bias charged about 37 fF during the start-up overshoot, so ready rose
  after 31 ns with the bias 158% off. The timer now charges 0.2 pF from a 0.6 uA copy.
- **330 nA off-current at fast_hot.** The long NMOS of the core leaked about 0.28 uA with the full supply across it,
  because in this kit a long NMOS leaks four to seven times more per micrometre than a minimum-length one. A
  minimum-length series switch now opens that branch, and the start-up device is minimum length.

## OTA

- **Wide single-finger devices gave no current.** A PMOS wider than 10 um latched the operating point with the
  outputs at 0.04 V, because the kit's models hold only up to 10 um. Every device is now built from fingers of
  10 um or less.
- **Mixed finger widths broke the mirrors.** Fingers of 5 um and 10 um carry different current per micrometre in this
  model, so mirrors were about 35% off. Every mirror device uses the same 10 um finger, and half currents come from
  two units in series.
- **Loaded gain of 36 dB.** The top sources sat at the edge of saturation and the input pair's output conductance took
  much of the signal current. Input cascodes were added, the top sources lengthened and given about 0.3 V, and the
  cascode branch current raised, which gives 40.7 dB into 75 kOhm at tt.
- **Common mode 126 mV off and the CMFB out of range.** The short NMOS mirrors ran at drain voltages far from their
  reference diode's. The reference diode is now cascoded to the sinks' drain voltage, and the fixed top current copies
  the tail through a replica input device on vcm.
- **663 nA in power-down at fast_hot.** Gate tunnelling in the input cascodes, whose gate was held at vdd, and leakage
  in clamped bias devices were the cause. Series switches now open those branches and the cascode bias falls in
  power-down.

## Loop and benches

- **Notch bench pushed off its operating point.** With the DAC inputs static, the DAC injected a DC current into the
  first integrator, and the resonator settled with 0.5 V of differential offset on the second integrator, near the
  edge of its swing. The DAC inputs now sit at mid-rail in the notch bench, so the drivers hold their outputs near
  VDD/2 and load the virtual ground as in the running loop.
- **Gate netlist not usable from Yosys's SPICE writer.** It wrote cell pins in Liberty order, which differs from the
  kit's subcircuits, left out the supplies and joined two nets with a zero-volt source. ``rtl/spice_netlist.tcl`` now
  writes the netlist from Yosys's JSON with the kit's port order.
- **A decoder output tied straight to an input port.** The thermometer bit 7 equals trim bit 3, so the netlist had two
  ports on one net. Synthesis now buffers such connections (``insbuf``), and the netlist writer refuses two ports on
  one net.
- **IF input tied to vss in power-down.** The OTA clamped its common-mode sense node to vss while off, which joined
  the IF input to vss through Rin, the closed reset switch and the 2 MOhm sense resistors (1.5 uA at fast_hot). The
  sense node is now left free, and the IF input carries only the leakage of the floating OTA outputs
  (``if_input_na`` in the ``powerdown`` bench).
- **Power-down operating point failed at tt.** With a reltol of 1e-4, neither gmin nor source stepping nor ngspice's
  transient fallback found the power-down operating point, and every node went to NaN. The macro benches now ramp the
  supply, the IF common mode and the static pins from zero in 5 ns steps, so the operating point is the unpowered one
  and converges at once.
- **Power-down current of 258 uA at fast_hot.** The operating point that gmin stepping found with the supply already
  up left logic inputs between the rails. With the supply ramped from zero the same bench reads 1.5 uA.
- **Time step collapsing during regeneration.** ngspice stopped with "timestep too small" a few nanoseconds after some
  clock edges, while the comparator or the bias's Schmitt trigger was snapping, and with "trouble with node en" where
  the enable pin was driven through 1 kOhm. The steps tried were trapezoidal against gear integration, wire loads on
  the latch and Schmitt nodes, a 100 Ohm enable driver, a 100 ps output delay on the co-simulated logic (which Icarus
  then refused as a time reversal and was taken out again), larger abstol or gmin, and a reltol of 1e-4. The Schmitt
  trigger was replaced by a plain inverter on the monotonic timer ramp. The sign-off runs use gear integration with a
  reltol of 1e-4, as the kit needs. With it every corner of the loop converged, but one mismatch sample stopped
  exactly at a clock edge, where the retiming flip-flop held an internal node 0.11 V below ground. With 200 ps clock
  edges in the loop bench that sample ran through. The wake-up bench at slow_cold still stopped with the logic as kit
  transistors (at valid, "trouble with node en") and runs through with the same gate netlist in Icarus, which is
  what the wake-up bench now uses. Any run that still stops is listed in ``signoff/pending``.
- **Loop run of 12.5 minutes at tt.** About 750 kit transistors, 450 of them in the sequencer and decoder, made each
  Newton iteration cost about 5 ms. The loop bench now runs the same gate netlist in Icarus through d_cosim,
  integrates with trapezoidal steps at the default tolerance, and keeps the truncation tolerance that XSPICE would cut
  to 1. The wake, power and power-down benches keep the logic as transistors.
- **Logic went unknown in co-simulation.** An input bridge with separate low and high thresholds passed a slow clock
  edge as 0, X, 1, which left every counter flip-flop unknown. The bridges now switch at one threshold, VDD/2.
- **Kit cell models without their specify blocks did nothing.** The blocks drive the cells' ``delayed_`` inputs, so
  every flip-flop stayed unknown once they were removed for Icarus. The compile copy now connects those inputs to
  the pins.

## Second round: four-pole loop, notch trim and drawn core

- **Loop run stopped 58 cycles in at slow_cold.** With the summer's node capacitor in place, the slow_cold loop stopped
  with "timestep too small, cause unrecorded" at 7.31 us, and the same deck with 300 ps clock edges stopped at 1.19 us,
  5.6 ns after a rising edge during the integrator reset. The saved waveforms showed the comparator at its metastable
  point. The summer input was near zero at the edge, the StrongARM resolved late and the SR latch flipped while it
  regenerated, with 1 fF to 2 fF on each of those nodes. The regenerative and latch nodes now carry 3 fF to 6 fF of
  estimated wire load, which is what their routing will add once drawn. The 1.2 us case then runs through, and so
  does the whole 288-cycle slow_cold run (vg error 5.4 mV). The comparator keeps its budgets: 7.24 ns at 1 mV at
  slow_cold, 4.0 mV offset (3 sigma of 8 samples) at tt. The first landing's 1056-cycle slow_cold run, which stopped
  after about 1018 cycles, fits the same cause, a rare metastable decision. With the larger loads, `make long` on
  this tree (schematic of every block, 2026-12-20, about 80 minutes of CPU a corner) ran 1056 measured cycles to the
  end at each locked corner:

  | Corner | Trim code | Virtual-ground error | Integrator swings | Tone error, 1024 cycles |
  |---|---|---|---|---|
  | tt | 7 | 5.9 mV | 0.36 V, 0.26 V | 0.29 dB |
  | slow_cold | 1 | 5.6 mV | 0.33 V, 0.24 V | 0.36 dB |
  | fast_hot | 14 | 6.2 mV | 0.40 V, 0.28 V | 0.37 dB |
- **CMFB loop opened with an inductor gave a wrong operating point.** Inside the loaded resonator the operating point
  needs ngspice's transient fallback, which treats a 1 GH break inductor as open, so the error amplifier's gate sat at
  16 mV and no crossover was found. The loop is now broken by a series AC source at the gate, which keeps the DC
  point exact and sees only the gate's capacitance.
- **Trim range off-centre.** The first bank's 1.22 pF to 1.95 pF range put slow_cold at code 1.5 and fast_hot at
  14.4 (fractional codes from a fit of the notch against bank capacitance), so the search reached codes 1 and 15. The
  steps are now 3.14% and the range puts the two extreme corners on codes 1 and 14 of the drawn bank.
- **Drawn bank 0.6% to 0.8% low on the notch.** The extracted wiring adds about 8.5 fF across the bank and 0.36 fF
  for each unit switched in. The fixed capacitor and the units were made smaller by that amount.
- **Magic's MIM.e on every top-plate tap.** Magic flags any TopMetal1 that crosses a MIM edge as unrelated metal,
  even when it is the plate's own connection, and the kit's own capacitor arrays fail the same way while KLayout
  passes them. The top plates now leave through TopVia2 and TopMetal2 and drop to a TopMetal1 pad 1.64 um below the
  plate's via (TM1.b).
- **Generated NMOS against its guard ring.** The kit's MOS generator with the top gate contact removed and a guard
  ring fails pSD.j, so both gate contacts are kept and the drains and sources leave sideways on metal2 jogs, clear of
  the top contact (M2.b, M2.e).
- **Input pair in triode at 85 C and 1.08 V.** Inside the resonator, with the real bias, the first integrator's input
  pair had 0.09 V across it at ff, 85 C, 1.08 V against the 0.15 V it needs, which lowered the notch by a further
  0.8%. The input cascode gate followed vdd while the pair's source follows VDD/2. The gate now takes a tap 0.19 V
  below vdd (``pcg``), which gives the pair 0.16 V there, and the drift at that crossing fell from -1.93% to -1.35%.
- **CMFB margin of 40 to 44 degrees with 0.4 pF on each output.** The CMFB node carried nine 1 um PMOS gates from a
  5 uA diode. The CMFB sources and loads are now 0.5 um long with a 1:3 mirror, which gives 63 to 68 degrees with
  0.4 pF, and 84 degrees or more inside the loaded resonator.
- **57 degrees of phase margin at fast_hot with estimated fold-node loads.** The fold nodes carried too much
  capacitance and the PMOS cascodes too little gm. The top sources went from 15 to 8 fingers and the cascodes from
  0.3 um to 0.15 um, for 62.9 degrees with 30 fF on each fold node and 10 fF on each cascode source.
- **A second operating point of the resonator.** With an intermediate sizing the notch bench found, at fast_hot and
  at ff, 85 C, 1.08 V, a state with one OTA's inputs and the other's outputs near vss. The fixed top current came from
  a replica on vcm, so it did not follow the real tail. The replica's gates now take the OTA's own inputs.
- **Output common mode 29 mV low at slow_cold.** The top mirror's reference ran at another drain voltage than m3 and
  m4, and the CMFB tail was starved of headroom. A 15 kOhm resistor (``xrbp``) matches the drain voltages and the
  CMFB pair is 10 um wide.
- **Layout details of the OTA.** Magic writes no EXTBlock (111/0) over rppd, so the layout script adds it with
  KLayout's Python module. The kit's via procedures measure their box in internal units and drew nothing until called
  so. Generated devices with joined gates and full source and drain via coverage broke the metal2 spacing, so the
  vias cover 80%. Short gates' pads were under the metal2 minimum area and are drawn out over the guard ring. The two
  vdd trunks were first left apart, which split vdd in LVS.
- **Operating point of the drawn OTA took minutes.** Every notch deck with the extracted OTA failed gmin and source
  stepping ("singular matrix" at the inner nodes of the sense-resistor bar chains) and fell back to a transient
  operating point of more than six minutes. The notch and loaded-CMFB decks now shunt every node with 1 TOhm
  (``rshunt``), which converges by gmin stepping in seconds with the same notch frequency to seven digits.
- **Loop with the drawn OTA too slow for sign-off.** The extracted OTA holds 200 devices and 909 capacitors, and a tt
  loop run was stopped at its 30-minute limit after 1773 s of CPU. The loop now simulates the project's own
  extraction with the 129 MOS fingers merged into 54 instances (``layout/merge_fingers.tcl``).
- **Sign-off of the drawn core failed in CI.** The CI run of the first landing of the drawn core ended SIGNOFF FAIL on
  spec after 6836 s. The part of its output that was kept names no failed row, and its loop runs could not be
  repeated here in full. A tt loop deck with the merged netlist took 783 s of CPU for 60 clock cycles, so each of the
  eleven loop runs needed about an hour of CPU. Half of the OTA's extracted couplings are below 0.1 fF (459 of 909,
  10.5 fF of 1774 fF), and moving them to ground at both ends cut the same 60 cycles to 256 s. The OTA rows stayed
  at 109.9 MHz, 64.9 degrees and 84.6 degrees, and the held notch went from 1.28% to 1.29% at fast_hot and stayed at
  1.19% and 0.59% at slow_cold and tt. Joining the sense resistors' 60 bar segments into two devices
  saved a further 15% but lumped the bars' distributed capacitance at their ends, which took 6 degrees off the CMFB
  phase margin and 7 MHz off the unity-gain frequency, so the bars are kept as drawn. With the faster netlist, the
  tt, slow_cold and fast_hot runs met every loop row here, but mismatch sample 2 at tt stopped (next entry), which
  the CI run may have met as well.
- **Loop runs stopped with "timestep too small" at the start of a rising clock edge.** Mismatch sample 2 at tt
  stopped at 6.4375 us (51.5 clock periods), with the time step cut to its minimum of 2.5e-20 s and "cause
  unrecorded", in a run of this tree with the drawn core, and the same deck stopped at the same point when run alone.
  With the logic as kit transistors instead of Icarus the deck stopped in the same way at another rising edge, so the
  co-simulation is not the cause. A tanh-shaped clock without breakpoints made it worse (six runs of eleven stopped,
  away from the edges). On the failing deck, cut to 60 cycles, more Newton iterations (itl4 40 and 100) did not help,
  while vntol of 10 uV, reltol of 1e-3, or both, ran through. The loop bench now repeats a run that stops this way,
  first with vntol at 10 uV and then also with reltol at 1e-3, and prints each stop. Any other failure, or a stop on
  the last tolerances, still fails the bench. The stops at slow_cold in the entry on the comparator loads above fell
  at 7.31 us and 1.19 us, which are rising-edge starts (58.5 and 9.5 periods) within the printed digits, so they may
  have had this cause rather than a late comparator decision. The comparator loads stay as estimated wiring.
- **Model block deck settled on the bias's zero-current state.** The first block deck of the model held every copy
  (both integrators opened for AC, the summers, and a resonator driven into its limits) in one netlist. At slow_cold
  its operating point failed gmin and source stepping and fell back to a transient operating point, which left the
  OTAs in a wrong state: the x2-to-x1 transfer came out at 66 degrees instead of 90. Run alone, the limit copy
  converged at once, but on the bias's zero-current state with both outputs at mid-rail. The output limit, DAC levels
  and direct-path step now come from a 3 us transient that starts the bias as the macro does
  (``benches/model_limits.sp``), the AC copies converge by dynamic gmin stepping in about 20 s, and the bench fails
  when an integrator's phase is more than 17 degrees from 90.
- **Model run too slow.** The first model took 3.6 s for a 16384-cycle record, because it summed the series for the
  exact update three times every period. The updates are now computed once a record for each of the three segments
  of a period, and a record takes 0.1 s with the same bits.
- **IF gain of the first integrator from a difference.** To save one AC run, the IF transfer was first taken from a
  copy in which the first integrator saw both the IF input and x2, minus the x2 share computed with the other copy's
  transfer. The two copies load x1 differently, and the IF gain came out 3.6% high (Q of +44 against -420 in the
  direct run), which moved the model's peak SNDR at tt from 43.98 dB to 44.60 dB. The IF transfer is again measured
  on its own, with the x2 path's test source off.
- **Burst recovery not measured on the transistor run.** The first burst bench looked for the tone in 1024-cycle
  windows after the burst, as the model does on its 16384-cycle record, but the transistor run keeps only 400 cycles
  after the burst, so no window fitted and it printed -1. The recovery is now read from coherent 256-cycle records
  (``benches/burst_post.tcl``), which on the same run's files gave 9 cycles.

## Third round: the figure for a part, power-up with en high, and the loop's solver

- **A 0.95 V supply threshold was not enough at fast_hot.** Near full supply the bias current moves by 24% to 30% per
  volt, and it is 2% below its full-supply value at 1.133 V (tt), 1.029 V (slow_cold) and 1.236 V (fast_hot). With
  valid about 1.9 us after ready, a flat 0.95 V threshold raised valid near 1.22 V with the bias 2.4% low at fast_hot.
  The detector's threshold now rises with temperature, because the drop on its 120 kOhm source resistor follows the
  voltage across the core's resistor: 0.88 V at slow_cold, 0.94 V at tt and 1.01 V at fast_hot.
- **An NMOS-input supply detector spread too far over process.** NMOS inputs on the divider taps against a bias copy
  moved their threshold by about 0.15 V between ss and ff at 85 C and never tripped at ss, 85 C, 1.08 V. A PMOS input
  spreads little between ss and ff when hot, so the detector is a PMOS.
- **Load copies of M1 changed the threshold's temperature slope.** One 1 um by 4 um copy gave a threshold that fell
  with temperature (1.057 V at tt), and one 1 um by 2 um copy did not act as two 0.5 um devices because of the
  narrow-width effect. The load is two separate 0.5 um by 2 um instances with M1's length.
- **A longer PMOS in the detector's inverter moved the trip.** Lengthening ``xlowp`` from 1 um to 4 um, to cut its
  95 nA crowbar current at fast_hot, moved the trip 15 mV lower and the fast_hot ramp error from 1.26% to 1.65%, so it
  stays at 1 um.
- **Open: power-up with en high at ss, -40 C, 1.32 V.** At this crossing the ramp case raises valid with the bias
  4.52% low, against 2%. One process and temperature would need a threshold above about 1.0 V with a 1.32 V supply
  (valid at 1.27 V or more) and below about 1.03 V with a 1.08 V supply, so no fixed threshold serves both. A bias
  that depends less on the supply (a cascoded core) or a delay that acts on a supply ramp alone would cure it. It
  stood in ``signoff/pending`` as ``wake_ramp_crossing`` until the cascoded bias of the fifth round, with which the
  same ramp gives 0.43% there (`make crossed`).

- **Operating point of the model's limit deck failed after the summer was resized.** With the direct-path bar at
  270 kOhm the resonator copy of `benches/model_limits.sp` stopped with "Transient op failed, timestep too small" at
  tt, because it was the one model deck without the 1 TOhm shunt of the notch rig. It now has it, and gives a limit
  of 1.168 V, a direct-path step of -45.4 mV and a DAC level of 1.197 V at tt.
- **Gain table read as zero.** The model runner first read each swing point's gain with `$value$plusargs` and a format
  built at run time. Verilator writes the target of such a call even when the argument is absent, so every gain not
  given became 0 and the states turned to NaN. Each value is now read into a local and stored only on a match.
- **Healthy levels judged as failed at -40 dBFS.** Read at the input's own bin, the tone of the tt parameters with the
  notch moved 1.56% low was 1.4 dB low at -40 dBFS in all four phases, where the level's SNDR is about -1 dB. The
  in-band noise and idle tones next to the input move the reading there, so the loop is not failing. A level's tone
  is now judged only where its mean SNDR is 10 dB or more, which no level near the peak falls below. The integrator
  limit and runaway are judged at every level.
- **Trapezoidal integration stopped at slow_cold.** On trapezoidal integration at reltol 1e-4 the tt run, the eight
  tt mismatch samples and the fast_hot run ran through, but slow_cold stopped with "timestep too small" at 0.720 us,
  during the bias start-up and off any clock edge, and again at 29.06 us, at a rising edge, when repeated with vntol
  at 10 uV. A run with `.save all` and a 1 ns maximum step ran past 0.72 us, so the stop could not be traced to a
  node. The loop bench now repeats a stopped run with gear integration at the same reltol, then also with vntol at
  10 uV, and prints each stop. The slow_cold run of 2026-12-21 stopped at 0.720 us and ran through on gear (5.28 mV,
  0.331 V, 0.354 dB).
- **Model SNDR between trim codes missed 42 dB at fast_hot.** With the notch moved half a step (1.56%) in the direction
  of the drift, the model bench gave 43.25 dB at tt, 42.26 dB at slow_cold and 41.51 dB at fast_hot, where the held
  notch is then 2.83% low. The CI run of commit 89f200c, whose block parameters differ from that run's only beyond
  the sixth digit, gave 43.24 dB, 42.34 dB and 41.74 dB. Three levers were tried on the fast_hot parameters of that run (model runs over -40 dBFS to
  0 dBFS with twelve phases, on the parameters as printed to six digits, which read 41.35 dB unchanged):
  1. Comparator offset at its sampled 3 sigma (4.0 mV over 8 samples at tt, `make blocks`) instead of the 5 mV
     budget: 41.51 dB. Only with no offset at all does it reach 42.41 dB.
  2. Second integrator's Q made infinite: 41.61 dB. Both integrators' Q infinite: 41.48 dB. Q does not limit it.
  3. Summer weights chosen for the shifted notch: the direct-path weight 10% lower gave 41.87 dB at -2 dBFS (and
     +0.3 dB to +0.5 dB at tt and at fast_hot with no shift, 0 dB at slow_cold), and the x1 and x2 weights 10% higher
     gave 42.06 dB, but the x2 bar would then fall below the 300 kOhm load floor.

  No lever closes the gap on its own. The loss comes from the 2.83% notch error, half a trim step plus rppd's drift
  to 85 C, so the row stays in `signoff/pending` with its best bench figure of 41.74 dB. A smaller trim step (the
  plan's fifth trim bit) or a comparator whose offset is far below its budget would remove it.
- **The model tests could not fail CI.** `tests/model.test` ended with tcltest's summary alone, so a failed case
  printed its failure and still exited 0. It now prints the tally as the other tests do and exits 1 on any failed
  case.

## Fourth round: logic timing, drivers into the analog blocks and the results table

- **Committed gate netlist missed its hold on clock_enable.** Timed with the flow's own constraints, the netlist that
  every bench simulates gave -0.383 ns of hold slack at the fast corner, because the flow's hold repair added two
  delay cells to the routed netlist only. The synthesis of the committed netlist now puts two `sg13g2_dlygate4sd3_1`
  after the flip-flop that drives clock_enable, which gives 0.078 ns there (`make flow`), and the flow reports the
  worse of the two netlists. The two cells add 28 nA to the power-down current at fast_hot (1.6968 uA before, 1.7246 uA
  after, `powerdown` bench).
- **OpenROAD crashed when it cleared the routed design.** `ord::clear` before reading the committed netlist stopped
  OpenROAD, so the committed netlist is timed in a second OpenROAD session of its own (`flow/committed.tcl`).
- **The flow's final netlist has no fill cells.** `6_final.v` leaves out the fill cells that the layout holds, so the
  flow script writes the routed netlist again with them (`dabif_logic_routed.v`) for the sequencer bench, which
  simulates them with the kit's own Verilog models.
- **The reset test could not see a counter without reset.** It counted unknown outputs only just after reset, where a
  counter whose outputs are masked by the reset of the registers after it still reads known. It now counts again after
  en and bias_ready rise and 16 edges of both clocks, where such a counter gives 2 unknown outputs (integrator_reset
  and valid).
- **`make burst` no longer matched the loop deck.** Its edits of the input sources and of the linearize line were
  written for a loop deck whose input had a fixed `vdd/8` amplitude and no states in its `linearize` line, so the
  bench would have stopped on its first edit since the level parameter was added. The edits now match the current
  deck, and the burst bench, its post-processing, the loop's post-processing and the agreement bench read the clock,
  tone and record start from `benches/loop.sp` and the stability limit from the limits. Only the deck that the bench
  writes was checked here, and `make burst` was not run again.
- **Ideal bridges drove the capacitor banks.** The co-simulation's output bridges drove int_rst and the thermometer
  lines straight into the banks' switches, so no kit cell stood between the logic and an analog block. Each bridge
  now drives only the input of an `sg13g2_buf_1`, which drives the load. The loop figures at tt did not move beyond
  the third digit (6.06 mV, 0.353 V, 0.241 V, tone 0.30 dB against 0.26 dB), and a tt loop run took 385.5 s of CPU
  against 327.0 s without the buffers (`signoff sim` of both trees under `/usr/bin/time` on this machine,
  2026-12-21).
- **slow_cold now stops twice before it runs through.** With the buffers, the slow_cold loop stopped on trapezoidal
  integration with "timestep too small" (timestep 2.5e-20, cause unrecorded) at 15.5625 us, on a rising clock edge,
  and its repeat on gear stopped at 0.732 us in the bias start-up; the third run, gear with vntol at 10 uV, ran
  through with 5.28 mV, 0.330 V, 0.240 V and a tone 0.36 dB from the input (`signoff sim` here, 734 s of CPU for the
  three). Before the buffers the trapezoidal run stopped at 0.720 us and gear ran through. The bench prints each stop.
  Its cause was not traced further than the time: the later stop falls on a rising clock edge, where the
  co-simulation switches its outputs, and ngspice names no node.
- **The results table's test case was never committed.** `.gitignore` ignores every `spec/` folder, the run folders
  that `signoff sim` leaves, so the sign-off tables of the test case's report folder stayed out of git. The tests
  passed in the working tree where the files had been written and failed in the first `.ci/run` of this round on a
  clean clone of 151c877, after 2 minutes. The case's `spec/table.md` and `spec/values.csv` were written again from
  the tests' expected figures and the report's format, and `.gitignore` now lets that folder in.

## Fifth round: a bias flat with supply and a supply detector with margin

All attempts below ran on the bias block with OTA diode loads (`benches/bias.sp`, `benches/startup.sp` and scratch
supply sweeps of the same circuit, 0 V to 1.32 V over 200 us), at tt, slow_cold, fast_hot and ss, 85 C with rppd at
bcs, on 2026-12-21.

- **Longer devices alone were not tried again.** The fourth review had found 24% per volt with four times the width
  and length. Ideal cascode gates showed where the supply moved the current: an ideal cascode on M2 alone cut the move
  from 0.9 V to 1.2 V at tt from 11.4% to 2.9%, ideal cascodes on M3, M4 and the outputs alone to 9.2%, and both to
  0.65%, so both sides got cascodes.
- **A cascode gate biased from a copy of M1 left the core stuck.** With the PMOS cascode gate's sink taken from ngate,
  the core settled with M4 on, its cascode off and ngate at 0.23 V, and the output gave 0.15 uA. The sink now mirrors a
  copy of M4, which is strong exactly when the cascodes are off.
- **PMOS wider than about 16 um in one finger lost current in the kit's model.** A 48 um finger carried 0.84 uA where a
  24 um one carried 4.5 uA at the same bias, and two 24 um instances 9.1 uA. The NMOS current per micron also rose
  from 1.08 uA at 2 um to 2.56 uA at 48 um. Every ratio in the core and the outputs is now built from equal 4 um
  fingers.
- **An NMOS cascode on M2 still let its drain move 15 mV.** With a fixed cascode gate, the drain of M2 rose 15 mV from
  0.95 V to 1.32 V and the current 0.85%, and a 2 um or 4 um long cascode gave 13 mV and 11 mV. A one-transistor
  amplifier (xma) now drives the cascode gate and holds that drain to 0.7 mV, and the current to 0.07%.
- **xma at twelve times M1's density starved M2 at ff, 85 C.** It held the drain of M2 at 0.12 V, 43 mV above its
  source, and the output fell to 10.6 uA with a slope of 0.7% over 0.85 V to 1.32 V. At three times M1's density the
  drain sits about 0.1 V above the source there.
- **A PMOS on a divider tap spread 0.2 V over process.** With the degeneration resistor removed and the gate at 0.48
  of the supply, the threshold went from 0.96 V at ff to 1.21 V at ss, 85 C, because the divider multiplies the PMOS's
  Vsg by two. The old detector's process spread had cancelled by chance in its 0.5 um loads, and its degeneration
  made both its temperature slope and its mismatch (sigma 27 mV at ss, 85 C, 1.08 V in 24 scratch samples, 22.7 mV in
  the review's 200).
- **A PMOS gated from the NMOS cascode gate overshot at the cold end.** It tracked the bias's own lowest supply but
  fell with temperature: 1.21 V at slow_cold against 0.82 V at fast_hot.
- **A resistor in the diode stack, or a weaker trip ratio, brought back the temperature slope.** The stack of a PMOS
  and an NMOS diode tracks the bias over process and temperature. 600 kOhm in the stack raised the threshold only
  50 mV with a new slope, and a trip at half the stack's current instead of a quarter raised it 0.3 V and 0.23 V
  between ss cold and ss hot. Lower density (longer diodes) placed it instead.
- **The solver lost the detector's snap in one mismatch sample of thirty.** With `signoff run` of
  `signoff/dabif_supply.toml`, one ss, 85 C sample stopped with "timestep too small" at the release on the falling
  supply, where the hysteresis loop snaps. A 54 fF capacitor on the detector's node ran it through. Later one ff,
  85 C sample stopped at the same event, where the timer and ready also snap within 30 ns at 0.75 V, and the detector
  bench now runs at reltol 1e-5, which gave the same threshold within 0.01 mV as a run with 20 fF on en. The
  capacitor was then removed again (below), and all sixty samples run through at reltol 1e-5 without it. In
  `make crossed` the bench then stopped at the same event at ff, -40 C, 1.08 V with rppd at wcs, where ready drove
  only its wire load. It now loads ready with a flip-flop pin, as the other bias benches do, and runs through at
  every crossing with the same threshold as a run at reltol 1e-6 (723.67 mV).
- **bias_ready took 0.68 us at tt and 1.03 us at slow_cold.** The new timer's copy of the bias was a quarter of the
  old, and the detector's long diodes take 0.15 us to 0.3 us to read the supply at enable. The timer now charges
  0.1 pF from a 4 um finger, and the detector's diodes are 1.4 um by 17 um. bias_ready rises 0.28 us after en at tt
  and 0.21 us to 0.45 us at the six crossings (`make crossed`).
- **The bias overshot ten times and settled in 0.6 us.** The kick pulls pgate to a quarter of the supply, the pcas sink
  follows and pulls the PMOS cascode gate to ground, and pcas then recovered through 180 kOhm into 0.9 pF. Cascodes of
  0.5 um length halve that load, and the kick no longer pulls pcas itself. The bias is within 2% 0.30 us to 0.41 us
  after en.
- **The detector's and the timer's edges moved the bias 1.4%.** pgate and pcas move the outputs about 2% per
  millivolt, and the drains of the timer's and the detector's copies swing by the supply, so their edges coupled a
  few millivolts into the core for 0.3 us as the detector switched. A cascode on those copies moved the coupling to
  pcas. They now hang from a second mirror (psub), whose input drain sits still.
- **At enable the detector could start from a low node.** In power-down the detector's node is left floating, and it
  could let the timer start before the detector had read the supply. While the kick is active the node is now held
  high.
- **The rebuilt bias widened the notch's drift at the hot crossings of a low supply.** At ss, 85 C, 1.08 V with rppd
  at bcs the held notch moved from -1.01% to -1.64% (`make crossed`), and the bound for a process half a step from a
  code grew from 2.91% to 3.57%, over the 3% limit (`notch_trim_range` in `signoff/pending`). At the locked fast_hot
  corner the drift stays -1.31% (-1.27% before). The old bias lost about 6% of its current at 1.08 V and the new one
  does not, so a bias whose current rises less with temperature was tried: a quarter of the core's resistor in rsil,
  which brings the rise of the current from 27 C to 85 C at ff, 1.08 V from 22% to 16% (17% with the old bias), gave
  -1.69% at ss, 85 C, 1.08 V, -1.62% at ff, 85 C, 1.08 V and +1.45% at ss, -40 C, 1.32 V (notch bench at those
  crossings, 2026-12-21), no better. The drift does not follow the bias's temperature slope, the cause was not traced
  further, and the core keeps rppd alone.
- **A figure of the model's block deck broke in two in CI.** The first `.ci/run` of the rebuilt bias (commit 6f84227)
  failed at fast_hot: the block deck's operating point now takes dynamic gmin stepping, whose note ngspice writes
  unbuffered to stderr, and in the shared log it landed inside the printed line of `pole1_re`, so the model bench
  stopped with "the deck printed no pole1_re" and the planted summer fault could not be judged. The rigs now keep
  ngspice's stderr apart, check both streams for failures, and add stderr to the end of the log.
- **The model's block deck lost its operating point under the planted summer fault.** The second `.ci/run` (commit
  eafb13f) failed the planted fault `summer_x2_uncrossed`: at tt, with the fault applied, the block deck's operating
  point failed (Newton, both gmin steppings and source stepping), so the fault's row gave no value. The old bias
  converged there, and removing any one part of the new bias's detector also did, the 54 fF capacitor on the
  detector's node among them, which carries no DC current. More DC iterations and gmin steps found that point but
  put the nominal slow_cold deck on another one (the second integrator's gain 0.35 instead of 0.99), and an operating
  point from a transient (ngspice's optran) left the open integrators of that deck off their balance, so neither is
  used. The capacitor is gone. Without it the nominal decks of the three corners converge to the same points as with
  it, the planted decks converge at all three, and the detector bench's reltol 1e-5 keeps its samples running.
- **Open: the bias overshoots twentyfold at enable.** The kick pulls pgate to about a quarter of the supply, and the
  output leg reaches about 200 uA for about 0.1 us before it settles to 10.1 uA (wake bench at tt in the CI run of
  commit 82c7302). The integrators are in reset then, and no row judges it. Weaker kicks (0.5 um by 2 um and by 8 um
  instead of 1 um by 0.13 um) did not shorten the settling and were not kept; a kick that limits its own current
  was not tried.
