# DABIF

DABIF is a second-order continuous-time bandpass sigma-delta modulator for the IHP SG13G2 process. It converts a
differential low IF at 1 MHz into a one-bit stream at 8 MS/s (fs = 8 fc), and its main figure is the SNDR over the
100 kHz channel from 0.95 to 1.05 MHz. It wakes from power-down in under 3 us and is meant for the duty-cycled
receiver of a low-power radio.

The loop is a resonator of two active-RC integrators, a resistive feedforward summer, a StrongARM comparator and a
non-return-to-zero one-bit resistor DAC. The DAC is driven from a flip-flop that retimes the decision, so the excess
loop delay is exactly one clock period. The loop is compensated by impulse-response matching: the summer weights,
including a direct path from the comparator's SR latch around the quantizer, are solved so that the sampled impulse
response of the delayed loop equals that of the delay-free target loop (Northemann et al., "Excess Loop Delay
compensated Electro-Mechanical Bandpass Sigma-Delta Modulator for Gyroscopes", Procedia Chemistry 1 (2009),
sections 2 and 3). The target has four poles, and the fourth is the summer node's own, set near 38 ns by a capacitor
across the two summer nodes.

```
            trim[3:0]                         clk        en
               |                               |          |
          +----v-----+                  +------v----------v------+
          | decoder  |                  | clock gate, retiming,  |<--- bias_ready
          +----+-----+                  | wake-up sequencer      |---> valid
               | therm[14:0]            +--+-----------+--------++
               |                    reset  |   clk_gated|        | y (retimed bit) ---> bit
   inp  --Rin--+--> [ int 1 ] --x1-+--R--> [ int 2 ] --x2--+      |
   inn  --Rin--|       ^           |                       |      |
               |       |           +-----> [ summer ] <----+      |
               |       +--- R <--- x2          | v               |
               |       |                  [ comparator ]--q------+
               |       +--- Rdac <--- [ DAC ] <---- y      |
               |                          [ DAC ] <---- q (direct path, one-tenth tap) --> summer
          [ bias: beta multiplier, start-up, supply detector, VDD/2, bias_ready ]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| clk | input | 8 MHz CMOS clock, may run while en is low |
| en | input | High enables the macro, low powers it down and resets the sequencer. May be tied high, because bias_ready waits for the supply (one crossed corner is open, `wake_ramp_crossing` in `signoff/pending`) |
| inp, inn | input | IF input, common mode VDD/2 plus or minus 0.1 V, full scale VDD/2 differential peak |
| trim[3:0] | input | Integration-capacitor code, static |
| bit | output | Retimed one-bit stream, changes after the rising clk edge |
| valid | output | High once the loop has settled after en |

## Results

The OTA core and the capacitor bank are drawn. Every bench of `signoff/dabif.toml` simulates the drawn OTA through
its extraction with parallel fingers merged and couplings under 0.1 fF moved to ground, and the drawn bank through
Magic's extraction, while the other blocks are schematics with estimated wire loads. The figures below come from the
sign-off run of `.ci/run` on a clean clone of commit 89f200c (2026-12-21), whose circuits, benches and model are those
of this tree, and equal the `signoff sim` runs of single benches made while it was built. The bench is named in the
last column. Worst values are over the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, res and cap wcs) and
fast_hot (ff, 1.32 V, 85 C, res and cap bcs).

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| OTA unity-gain frequency, 2 pF | 40 MHz or more | 109.9 MHz | tt | extracted, `ota` in `signoff/dabif_core.toml` |
| OTA phase margin, 2 pF | 55 degrees or more | 64.9 degrees | fast_hot | extracted, `ota` in `signoff/dabif_core.toml` |
| CMFB phase margin, 2 pF | 50 degrees or more | 84.6 degrees | fast_hot | extracted, `ota` in `signoff/dabif_core.toml` |
| Notch, trim searched at 27 C and held | 3% or less | 1.28% (code 14) | fast_hot | extracted, `notch` |
| Same, 8 mismatch samples at tt | 3% or less | 0.66% | tt | extracted, `notch` |
| Active power at 1.2 V | 1.2 mW or less | 0.661 mW | tt | extracted, `power` |
| Power-down current (stretch) | 2 uA or less | 1.70 uA | fast_hot | extracted, `powerdown` |
| CMFB phase margin inside the loaded resonator (project row) | 45 degrees or more | 85.3 degrees | fast_hot | extracted, `cmfb_loaded` |
| Summer node time constant (project row) | 30.4 ns to 45.6 ns | 32.8 ns to 44.2 ns | fast_hot, slow_cold | schematic, `summer` |
| Enable to data valid, worst of the supply ramp with en high and two phases of en | 3 us or less | 2.13 us | slow_cold | extracted, `wake` |
| Bias error when valid rises, same three cases | 2% or less | 1.26% (supply ramp) | fast_hot | extracted, `wake` |
| Loop, virtual-ground error | 50 mV or less | 6.06 mV | tt | extracted, `loop` |
| Loop, integrator peak swings | 0.5 V or less | 0.354 V and 0.257 V | tt, fast_hot | extracted, `loop` |
| Loop, tone against the input | within 1 dB | 0.447 dB | fast_hot | extracted, `loop` |
| Loop tone, 8 mismatch samples at tt | within 1 dB | 0.550 dB (sample 4) | tt | extracted, `loop` |
| Bias settled at start-up | 2% or less | under 1e-7 % | every corner | extracted, `startup` |
| Worst setup slack of the routed logic, 5% derate | 0 ns or more | 9.432 ns | slow Liberty | routed, `flow` |
| Worst hold slack of the routed logic, 5% derate | 0 ns or more | 0.116 ns | fast Liberty | routed, `flow` |
| Detailed-route violations | none | 0 | | routed, `flow` |
| Peak in-band SNDR over 100 kHz | 42 dB or more | 43.67 dB | slow_cold | model, `model` |
| Same with the notch half a trim step off (project row) | 42 dB or more | 41.74 dB, open | fast_hot | model, `model`, `signoff/pending` |
| SNDR loss with the excess delay 10% off (stretch) | 3 dB or less | 1.37 dB | fast_hot | model, `model` |
| Cycles at the integrator limit, excess delay 10% off (stretch) | none | 0 | every corner | model, `model` |
| First-integrator peak swing, model against transistors | within 10% | 5.24% | tt | model and extracted, `agreement` |
| Replayed decisions that differ where the summer exceeds 5 mV (project row) | 22 edges or fewer | 11 of 232 | tt | model and extracted, `agreement` |
| Logic testbench failures, RTL and gate netlist | none | 0 | | Icarus, `sequencer` |
| Logic outputs unknown after reset | none | 0 | | Icarus, `sequencer` |

The loop runs on trapezoidal integration at reltol 1e-4. At tt it gave 6.06 mV, 0.354 V and 0.236 V, and 0.26 dB, at
slow_cold 5.21 mV, 0.299 V and 0.228 V, and 0.32 dB, and at fast_hot 5.86 mV, 0.300 V and 0.257 V, and 0.45 dB. Its
eight tt mismatch samples gave tone errors of 0.00 dB to 0.55 dB and virtual-ground errors of 5.8 mV to 6.8 mV, and
every run of that sign-off ran through on trapezoidal integration. A run
that ngspice stops with "timestep too small" is repeated on gear at the same reltol, then also with vntol at 10 uV, and
the bench prints each stop (`doc/failures.md`). Before the supply detector was added, slow_cold stopped this way in
the bias start-up and ran through on gear. A tt loop run takes 658 s of CPU with its trim search (1417 s on gear
before this round), and `make test` took 2588 s on 8 cores in that CI run. The wake rows take
the worst of three cases: a 10 us supply ramp with en tied high, counted from the supply reaching 95% (0.31 us, 0.82 us
and 0.06 us at tt, slow_cold and fast_hot), and en rising just after and just before a clock edge at full supply.

The model's peak falls at 0 dBFS at every corner. `make levels` ran the transistor loop there and at -2 dBFS at each
corner on 2026-12-21, outside CI. Every run stayed stable, with virtual-ground errors of 6.6 mV to 7.7 mV, integrator
swings of 0.44 V or less and tones within 0.45 dB of the input.

| Block figure | Budget | Figure | Corner | Source and run |
|---|---|---|---|---|
| OTA phase margin with 30 fF on each fold node | 62 degrees or more | 62.9 degrees | fast_hot | schematic, a bench with those loads |
| OTA supply current, loaded DC gain | 250 uA, 40 dB | 246.5 uA, 40.8 dB | tt | extracted, `ota` |
| Comparator decision at 1 mV | 10 ns or less | 7.24 ns | slow_cold | schematic, `make blocks` |
| Comparator offset, 3 sigma of 8 samples | 5 mV or less | 4.0 mV | tt | schematic, `make blocks` |
| Capacitor-bank branch time constant | under 1 ns | 0.79 ns | slow_cold | extracted, `capbank` |
| Reset switch time constant, full bank | under 100 ns | 8.0 ns | slow_cold | extracted, `capbank` |
| Notch trim code at 27 C | not at either end | 1, 7, 14 | slow_cold, tt, fast_hot | extracted, `notch` |
| Notch held at the crossed corners | 3% | 2.18% | ss, -40 C, 1.32 V | schematic, `doc/crossed_corners.md` |
| Worst held notch for any process between the corners | 3% | 2.91% by analysis | ff, 85 C, 1.08 V | `signoff/pending` |
| Coefficient match residual | | 5.45e-3 | | `make coefficients` |

Every analog block is simulated as kit transistors. In the loop and wake-up benches the wake-up sequencer and trim
decoder run as their synthesized gate netlist in Icarus, through ngspice's d_cosim, and every output of the logic
reaches its load through a kit inverter (sg13g2_inv_1) rather than an ideal bridge. The power and power-down benches
simulate the same gate netlist as kit transistors, so their currents include the logic. The `ota` bench feeds its
OTAs from two bias blocks, so the OTA rows follow the bias current over the corners.

The SNDR over a 256-cycle record rests on three in-band bins and is printed for reference only. The specification's
SNDR row is judged on the real-number model (`model/dabif_model.sv`), whose block parameters the `model` bench
simulates at each corner with the extracted OTA, and `doc/datasheet.md` gives its parameters, the comparison with the
three-pole target and the overload behaviour.

![Drawn OTA core (left) and capacitor bank (right)](doc/layout_core.png)

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Icarus Verilog, Verilator, Yosys with `read_slang`, Magic,
Netgen, KLayout, OpenROAD-flow-scripts, Tcl 8.6 with tcllib, gnuplot for `make plots`, and the sign-off command `signoff`, which this project uses but
does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Runs the modulator once at the typical corner and prints its trim code, the loop figures, the bitstream's tone (`tone_dbfs`, `tone_error_db`) and in-band SNDR (`sndr_db`) |
| `make test` | What CI runs: synthesizes the logic, draws and extracts the core, compiles the model, routes the logic, runs the Tcl tests and the block benches, runs `signoff run` whole on `signoff/dabif_core.toml` and `signoff/dabif.toml`, and prints `signoff/pending` |
| `make layout` | Draws the OTA core and the capacitor bank into `build/layout/*.gds` and fails on any Magic DRC error |
| `make extracted` | Extracts the drawn OTA, merges its parallel fingers and moves its couplings under 0.1 fF to ground, for the netlist that the benches simulate |
| `make plot` | Writes `doc/layout_core.png` from the drawn cells |
| `make coefficients` | Measures the summer's time constant at tt and prints the loop coefficients, resistor values, loads and the summer capacitor from the impulse-response match |
| `make crossed` | Runs each block's shortest bench at six crossed corners (`doc/crossed_corners.md`) |
| `make long` | Runs the loop for 1056 measured cycles at each locked corner |
| `make netlist` | Resynthesizes the logic and refreshes the committed gate netlist `circuit/dabif_logic.sp` |
| `make flow` | Routes the logic through the stock OpenROAD flow in `build/flow`, times the routed and the committed netlists, and prints their worst slack and the route violations |
| `make model` | Compiles the real-number loop model with Verilator into `build/model` |
| `make records` | Runs the model's long records at every corner (SNDR against level, a 65536-sample spectrum) and the notch at every trim code, and writes `doc/model_records.txt` |
| `make plots` | Runs `make records` and a wake-up run at tt, and writes the datasheet's curves (`doc/*.png`) with gnuplot |
| `make burst` | Runs the transistor loop at tt through a 400-cycle burst at +6 dBFS, outside CI |
| `make levels` | Runs the transistor loop at 0 dBFS and -2 dBFS at each locked corner, outside CI, and writes `build/level/results.txt` |

## Trim

The notch is trimmed by the 4-bit code at 27 C. The code is searched by bisection for the one whose notch lies
nearest fs/8, then held at every temperature. The loop bench runs the same search on its own corner and mismatch
sample before its transient, so its code is never taken from a table.

## Logic flow

The logic (`dabif_logic`, the sequencer and the trim decoder) is placed and routed by the stock OpenROAD-flow-scripts
for the ihp-sg13g2 platform, which `$FLOW_HOME` must point to. `flow/flow.tcl` runs the flow from the SystemVerilog
sources through detailed routing with `flow/config.mk` and `flow/dabif_logic.sdc`, then reloads the routed design with
its extracted parasitics and times it. The flow repairs and times at the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners with the derate of the SDC. The script then times the committed gate netlist
(`build/logic/dabif_logic.v`, from which `circuit/dabif_logic.sp` is written) in a second OpenROAD session with the
same constraints, corners and derate, with ideal wires and clocks because it has no layout. For each netlist and
corner it prints the worst setup and hold slack with the start and end points of the path, then each netlist's worst
(`routed_setup_slack_ns`, `committed_hold_slack_ns` and so on). `setup_slack_ns` and `hold_slack_ns` are the worse of
the two netlists, printed after the path that sets them, and `route_violations` follows. Under `signoff` the bench
`flow` runs the same script in its own run folder, and either way each run starts from an empty work folder with a
fixed routing seed. A run takes two to three minutes on 8 cores. The flow's `make lvs` does not work as installed and
is not used.

Both clocks have the 125 ns period, and `clk_gated` is timed as a second clock in phase with `clk` because the clock
gate and its buffer lie outside the logic. The constraints that are not plain port budgets are listed below.

| Ports | Constraint | Reason |
|---|---|---|
| en, bias_ready | 10 ns to every register, no hold or removal check | Asynchronous reset, released through the synchronizer while `clk_gated` is stopped |
| trim0 to trim3 | 62.5 ns to therm0 to therm14, no hold check | Static code |
| clock_enable | Changes 0.5 ns or more after the rising `clk` edge | Hold of the clock gate's latch (0.112 ns at most in the kit's fast Liberty), plus 0.388 ns for skew on `clk_buf`, which clocks both the synchronizer and the gate |

The flow synthesizes the RTL on its own and adds port buffers, a clock tree and hold delays, so the routed netlist is
not the committed gate netlist that the benches simulate. The synthesis of the committed netlist (`rtl/synth.tcl`)
therefore puts two delay cells (`sg13g2_dlygate4sd3_1`) on clock_enable itself, so that both netlists meet the same
budget. The flow also writes the routed netlist with its fill cells to
`build/flow/results/ihp-sg13g2/dabif_logic/base/dabif_logic_routed.v`, and the bench `sequencer` runs its testbench on
it as well as on the RTL and the committed netlist, with the kit's own models of the fill cells. Because sign-off
benches share no results, you must run `make flow` before `signoff sim` of that bench, and `make test` runs the flow
before the sign-off. Without the routed netlist the bench fails.

## Tree

| Folder | Contents |
|---|---|
| `circuit/` | One block a file: leaf blocks (`dabif_ota_core`, `dabif_capbank`, `dabif_summer`, `dabif_comparator`, `dabif_dac`, `dabif_bias`) and their parents (`dabif_ota`, `dabif_integrator`, `dabif_resonator`, `dabif_clocking`, `dabif_modulator`), and the generated gate netlist |
| `layout/` | Magic script of the drawn core, the finger merge and wiring reduction for its extraction, and the layout plot |
| `benches/` | ngspice decks, the notch rig and search, the command benches of the loop, model, agreement, sequencer and flow, and the crossed-corner runner |
| `rtl/` | Wake-up sequencer and trim decoder in SystemVerilog, the synthesis script and the gate-netlist writer |
| `flow/` | Configuration, constraints and run script of the logic's place and route, and the timing of the routed and committed netlists |
| `model/` | Real-number loop model and its runner in SystemVerilog, the Tcl procedures that run it, and the coefficient solve |
| `tools/` | Bitstream spectrum measurement, the trim search and the Liberty hold reader (Tcl) |
| `tests/` | Tests of the Tcl procedures, the model, the finger merge and the wiring reduction, the sequencer's testbench and reset test, their inputs in `tests/cases/`, and planted faults in `tests/faults/`. `tests/corner_parameters.tcl` writes `tests/cases/model_corners.txt` from the model bench's runs at the three corners |
| `signoff/` | Sign-off configurations, the copies of the locked limits, and the list of open items |
| `doc/` | Datasheet with its curves and their scripts, the model's long records, design-review table, failure notes and crossed-corner figures |
