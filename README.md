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
          [ bias: beta multiplier, start-up, VDD/2, bias_ready ]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| clk | input | 8 MHz CMOS clock, may run while en is low |
| en | input | High enables the macro, low powers it down and resets the sequencer |
| inp, inn | input | IF input, common mode VDD/2 plus or minus 0.1 V, full scale VDD/2 differential peak |
| trim[3:0] | input | Integration-capacitor code, static |
| bit | output | Retimed one-bit stream, changes after the rising clk edge |
| valid | output | High once the loop has settled after en |

## Results

The OTA core and the capacitor bank are drawn. Every bench of `signoff/dabif.toml` simulates the drawn OTA through
its extraction with parallel fingers merged and couplings under 0.1 fF moved to ground, and the drawn bank through
Magic's extraction, while the other blocks are schematics with estimated wire loads. The figures below come from
`signoff sim` runs of single benches on this tree on 2026-12-20, named in the last column, unless a row says
otherwise. Worst values are over the corners tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, res and cap wcs) and fast_hot (ff, 1.32 V, 85 C, res and cap bcs).

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| OTA unity-gain frequency, 2 pF | 40 MHz or more | 109.9 MHz | tt | extracted, `ota` in `signoff/dabif_core.toml` |
| OTA phase margin, 2 pF | 55 degrees or more | 64.9 degrees | fast_hot | extracted, `ota` in `signoff/dabif_core.toml` |
| CMFB phase margin, 2 pF | 50 degrees or more | 84.6 degrees | fast_hot | extracted, `ota` in `signoff/dabif_core.toml` |
| Notch, trim searched at 27 C and held | 3% or less | 1.29% (code 14) | fast_hot | extracted, `notch` |
| Same, 8 mismatch samples at tt | 3% or less | 0.66% (code 7 in every sample) | tt | extracted, `notch` |
| Active power at 1.2 V | 1.2 mW or less | 0.659 mW | tt | extracted, `power` |
| Power-down current (stretch) | 2 uA or less | 1.67 uA | fast_hot | extracted, `powerdown` |
| CMFB phase margin inside the loaded resonator (project row) | 45 degrees or more | 83.6 degrees | fast_hot | extracted, `cmfb_loaded` |
| Summer node time constant (project row) | 30.4 ns to 45.6 ns | 32.3 ns to 43.7 ns | fast_hot, slow_cold | schematic, `summer` |
| Enable to data valid, later of two phases of en | 3 us or less | 2.00 us | tt | extracted, `wake` |
| Loop, virtual-ground error | 50 mV or less | 6.22 mV | fast_hot | extracted, `loop` |
| Loop, integrator peak swings | 0.5 V or less | 0.403 V and 0.281 V | fast_hot | extracted, `loop` |
| Loop, tone against the input | within 1 dB | 0.358 dB | slow_cold | extracted, `loop` |
| Loop tone, 8 mismatch samples at tt | within 1 dB | 0.49 dB (sample 8) | tt | extracted, `loop`, CI run below |
| Enable to data valid at the other corners | 3 us or less | 2.13 us | slow_cold | extracted, `wake` |
| Bias settled at start-up | 2% or less | under 1e-6 % | every corner | extracted, `startup` |
| Model rows, logic bench, reset test, flow | | not built yet | | `signoff/pending` |

The loop at tt gave 5.64 mV, 0.350 V and 0.257 V, and 0.25 dB. The mismatch row comes from `.ci/run` on a clean
clone of commit 38f3c21 (2026-12-20, 3604 s on 8 cores, SIGNOFF OPEN with only the rows of `signoff/pending` open),
whose other loop, OTA, notch, wake and power figures equal those of the single runs above. Its eight samples gave tone
errors of 0.13 dB to 0.49 dB and virtual-ground errors of 5.7 mV to 6.0 mV. Sample 2 stopped with "timestep too
small" at 6.4375 us and ran through when repeated with vntol at 10 uV (0.13 dB, 5.99 mV), because a run that ngspice
stops this way is repeated with looser solver tolerances and the bench prints each stop (`doc/failures.md`). One loop
run with the drawn core takes 22 minutes of CPU (1417 s at tt with its trim search). On the schematic, 1056-cycle runs gave
virtual-ground errors of 5.6 mV at slow_cold and 6.2 mV at fast_hot, and tones 0.36 dB and 0.37 dB from the input
(`make long`, recorded in `doc/failures.md`).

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
| Coefficient match residual | | 5.3e-3 | | `make coefficients` |

Every analog block is simulated as kit transistors. In the loop and wake-up benches the wake-up sequencer and trim
decoder run as their synthesized gate netlist in Icarus, through ngspice's d_cosim. The power and power-down benches
simulate the same gate netlist as kit transistors, so their currents include the logic.

The SNDR over a 256-cycle record rests on three in-band bins and is printed for reference only. The specification's
SNDR row is judged on the model, which is not built yet.

![Drawn OTA core (left) and capacitor bank (right)](doc/layout_core.png)

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Icarus Verilog, Yosys with `read_slang`, Magic, Netgen,
KLayout, Tcl 8.6 with tcllib, and the sign-off command `signoff`, which this project uses but does not contain. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Runs the modulator once at the typical corner and prints its trim code, the loop figures, the bitstream's tone (`tone_dbfs`, `tone_error_db`) and in-band SNDR (`sndr_db`) |
| `make test` | What CI runs: synthesizes the logic, draws and extracts the core, runs the Tcl tests and the block benches, runs `signoff run` whole on `signoff/dabif_core.toml` and `signoff/dabif.toml`, and prints `signoff/pending` |
| `make layout` | Draws the OTA core and the capacitor bank into `build/layout/*.gds` and fails on any Magic DRC error |
| `make extracted` | Extracts the drawn OTA, merges its parallel fingers and moves its couplings under 0.1 fF to ground, for the netlist that the benches simulate |
| `make plot` | Writes `doc/layout_core.png` from the drawn cells |
| `make coefficients` | Measures the summer's time constant at tt and prints the loop coefficients, resistor values, loads and the summer capacitor from the impulse-response match |
| `make crossed` | Runs each block's shortest bench at six crossed corners (`doc/crossed_corners.md`) |
| `make long` | Runs the loop for 1056 measured cycles at each locked corner |
| `make netlist` | Resynthesizes the logic and refreshes the committed gate netlist `circuit/dabif_logic.sp` |

## Trim

The notch is trimmed by the 4-bit code at 27 C. The code is searched by bisection for the one whose notch lies
nearest fs/8, then held at every temperature. The loop bench runs the same search on its own corner and mismatch
sample before its transient, so its code is never taken from a table.

## Tree

| Folder | Contents |
|---|---|
| `circuit/` | One block a file: leaf blocks (`dabif_ota_core`, `dabif_capbank`, `dabif_summer`, `dabif_comparator`, `dabif_dac`, `dabif_bias`) and their parents (`dabif_ota`, `dabif_integrator`, `dabif_resonator`, `dabif_clocking`, `dabif_modulator`), and the generated gate netlist |
| `layout/` | Magic script of the drawn core, the finger merge and wiring reduction for its extraction, and the layout plot |
| `benches/` | ngspice decks, the notch rig and search, the loop's command bench and spectrum post-processing, and the crossed-corner runner |
| `rtl/` | Wake-up sequencer and trim decoder in SystemVerilog, the synthesis script and the gate-netlist writer |
| `model/` | Coefficient solve |
| `tools/` | Bitstream spectrum measurement and the trim search (Tcl) |
| `tests/` | Tests of the Tcl procedures, the finger merge and the wiring reduction, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, the copies of the locked limits, and the list of open items |
| `doc/` | Design-review table, failure notes, crossed-corner figures and the layout plot |
