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
| en | input | High enables the macro, low powers it down and resets the sequencer. May be tied high through a supply ramp of 1 us to 1 ms, because bias_ready waits for the supply detector, above whose threshold the bias is flat (datasheet, "Power modes and wake-up") |
| inp, inn | input | IF input, common mode VDD/2 plus or minus 0.1 V, full scale VDD/2 differential peak |
| trim[3:0] | input | Integration-capacitor code, static |
| bit | output | Retimed one-bit stream, changes after the rising clk edge |
| valid | output | High once the loop has settled after en |

## Results

The OTA core and the capacitor bank are drawn. `signoff/dabif_supply.toml` samples the bias's supply detector with
mismatch at the hot crossings of a low supply (ss and ff, 85 C, 1.08 V), where the fourth design review found its
threshold too close to the supply. Every bench of `signoff/dabif.toml` simulates the drawn OTA through
its extraction with parallel fingers merged and couplings under 0.1 fF moved to ground, and the drawn bank through
Magic's extraction, while the other blocks are schematics with estimated wire loads. The corners are tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, -40 C, res and cap wcs) and fast_hot (ff, 1.32 V, 85 C, res and cap bcs).

Every figure that a sign-off row judges is in [`doc/results.md`](doc/results.md). `doc/results.tcl` writes it from the
reports that `signoff run` leaves for the three configurations, and the file names the commit and date of its run. For each
row it gives the limit, the worst figure, the corner or mismatch sample where it fell, each corner's value, and
whether the figure comes from the model, the schematic, the extracted layout, the logic in Icarus or the routed and
committed logic. A figure of `signoff/dabif.toml` reads schematic because some of its blocks are, although its benches
simulate the OTA core and the bank, where they hold them, through their extraction. `make test` writes the same table
to `build/results.md` and prints it after the sign-off, and `make results` refreshes `doc/results.md` from the reports
in `build/signoff`. Rows that are not met stand in `signoff/pending`.

The figures below are those that no row makes, each with the run that made it. "The CI run" is the run of `.ci/run`
on a clean clone whose commit and date `doc/results.md` names.

| Block figure | Budget | Figure | Corner | Source and run |
|---|---|---|---|---|
| OTA phase margin with 30 fF on each fold node | 62 degrees or more | 62.9 degrees | fast_hot | schematic, a bench with those loads |
| OTA supply current, loaded DC gain | 250 uA, 40 dB | 248.1 uA, 40.86 dB | tt | extracted, `ota` in the CI run |
| Bias current into each OTA | 10 uA | 10.10 uA, 6.89 uA, 14.01 uA | tt, slow_cold, fast_hot | schematic, `ota` in the CI run |
| Bias supply current, both OTA legs loaded | 40 uA | 36.3 uA | tt | schematic, `bias` in `make blocks` of the CI run |
| bias_ready after en at full supply | 0.5 us | 0.247 us | tt | schematic, `bias` in `make blocks` of the CI run |
| Comparator decision at 1 mV | 10 ns or less | 7.24 ns | slow_cold | schematic, `comparator` in `make blocks` of the CI run |
| Comparator offset, 3 sigma of 8 samples | 5 mV or less | 4.0 mV | tt | schematic, `comparator_offset` in `make blocks` of the CI run |
| Clock to output of bit, 200 ps clock edges through 100 Ohm, 10 fF load | | 0.934 ns at most, 0.416 ns at least | slow_cold (rising), fast_hot (falling) | schematic, `clocking` in `make blocks` of the CI run |
| Capacitor-bank branch time constant | under 1 ns | 0.78 ns | slow_cold | extracted, `capbank` in `make blocks` of the CI run |
| Reset switch time constant, full bank | under 100 ns | 8.0 ns | slow_cold | extracted, `capbank` in `make blocks` of the CI run |
| Notch trim code at 27 C | not at either end | 7, 1, 14 | tt, slow_cold, fast_hot | extracted, `notch` in the CI run |
| Notch held at the crossed corners | 3% | 2.18% | ss, -40 C, 1.32 V | schematic, `make crossed` (`doc/crossed_corners.md`) |
| Worst held notch for any process between the corners | 3% | 3.57% by analysis | ss, 85 C, 1.08 V, rppd at bcs | `signoff/pending`, `doc/crossed_corners.md` |
| Coefficient match residual | | 5.45e-3 | | `make coefficients` |

Every analog block is simulated as kit transistors. In the loop and wake-up benches the wake-up sequencer and trim
decoder run as their synthesized gate netlist in Icarus, through ngspice's d_cosim, and every output of the logic
reaches its load through a kit buffer (`sg13g2_buf_1`) on the logic's supply, so that no ideal bridge drives an
analog block. The power and power-down benches simulate the same gate netlist as kit transistors, so their currents
include the logic. The `ota` bench feeds its OTAs from two bias blocks, so the OTA rows follow the bias current over
the corners.

The loop runs on trapezoidal integration at reltol 1e-4. A run that ngspice stops with "timestep too small" is
repeated on gear at the same reltol, then also with vntol at 10 uV, and the bench prints each stop
(`doc/failures.md`). In the CI run all twelve loop transients (three corners, eight mismatch samples and the
agreement run) went through on trapezoidal integration with no stop, where with the bias before this one slow_cold
had stopped twice and run through on gear with vntol at 10 uV (CI run of commit 8ac10f2). A tt loop run took 385.5 s
of CPU with its trim search in a `signoff sim` run of that earlier tree (327.0 s before the kit buffers,
2026-12-21). `make test` took 139.0 CPU minutes (25.6 wall minutes) on 8 cores in the CI run (144.5 and 26.8 for
commit 82c7302 on the same circuits), against 117.9 and 21.6 for commit 8ac10f2, whose wake bench ran one macro transient a corner instead of two and which had no supply
configuration.

The SNDR over a 256-cycle record rests on three in-band bins and is printed for reference only. The specification's
SNDR row is judged on the real-number model (`model/dabif_model.sv`), whose block parameters the `model` bench
simulates at each corner with the extracted OTA, and `doc/datasheet.md` gives its parameters, the comparison with the
three-pole target, the level of the peak on the transistors and the overload behaviour.

![Drawn OTA core (left) and capacitor bank (right)](doc/layout_core.png)

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Icarus Verilog, Verilator, Yosys with `read_slang`, Magic,
Netgen, KLayout, OpenROAD-flow-scripts, Tcl 8.6 with tcllib, gnuplot for `make plots`, and the sign-off command
`signoff`, which this project uses but does not contain. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Runs the modulator once at the typical corner and prints its trim code, the loop figures, the bitstream's tone (`tone_dbfs`, `tone_error_db`) and in-band SNDR (`sndr_db`) |
| `make test` | What CI runs: synthesizes the logic, draws and extracts the core, compiles the model, routes the logic, runs the Tcl tests and the block benches, runs `signoff run` whole on `signoff/dabif_core.toml`, `signoff/dabif_supply.toml` and `signoff/dabif.toml`, prints `signoff/pending`, and writes and prints the results table `build/results.md` |
| `make results` | Writes `doc/results.md` from the sign-off reports in `build/signoff` of the last `make test` |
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
| `make wake-plot` | Runs the wake-up bench at tt and writes the datasheet's wake-up curve (`doc/wake.png`) alone |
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
| `benches/` | ngspice decks, the notch rig and search, the command benches of the loop, wake-up, model, agreement, sequencer and flow, the comparator's post script, the writer of the configurations for the runs outside CI (`config.tcl`), and the crossed-corner runner |
| `rtl/` | Wake-up sequencer and trim decoder in SystemVerilog, the synthesis script and the gate-netlist writer |
| `flow/` | Configuration, constraints and run script of the logic's place and route, and the timing of the routed and committed netlists |
| `model/` | Real-number loop model and its runner in SystemVerilog, the Tcl procedures that run it, and the coefficient solve |
| `tools/` | Bitstream spectrum measurement, the trim search and the Liberty hold reader (Tcl) |
| `tests/` | Tests of the Tcl procedures, the model, the finger merge and the wiring reduction, the sequencer's testbench and reset test, their inputs in `tests/cases/`, and planted faults in `tests/faults/`. `tests/corner_parameters.tcl` writes `tests/cases/model_corners.txt` from the model bench's runs at the three corners |
| `signoff/` | Sign-off configurations, the copies of the locked limits, and the list of open items |
| `doc/` | Results table (`results.md`) and its generator (`results.tcl`), datasheet with its curves and their scripts, the model's long records, design-review table, failure notes and crossed-corner figures |
