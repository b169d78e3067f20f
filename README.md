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

Every figure below comes from the schematic (no block is drawn yet) and from the run named beside it. "Run A" is
`signoff run signoff/dabif.toml` on this tree, 2026-12-19, 20 minutes on 8 cores, which ended SIGNOFF OPEN. "Blocks" is `make blocks` on the
same tree. Worst values are over the corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, res and cap wcs) and
fast_hot (ff, 1.32 V, 85 C, res and cap bcs).

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| Loop stable, peak virtual-ground error | 50 mV or less | 6.0 mV | fast_hot | Run A |
| First integrator peak swing, -6 dBFS | 0.5 V or less | 0.32 V | tt | Run A |
| Second integrator peak swing, -6 dBFS | 0.5 V or less | 0.26 V | fast_hot | Run A |
| In-band tone against the -6 dBFS input | 1 dB or less | 0.34 dB | slow_cold | Run A |
| Same, 8 mismatch samples at tt | 1 dB or less | 0.52 dB | tt, sample 1 | Run A |
| Enable to data valid, later of two phases of en | 3 us or less | 2.13 us | slow_cold | Run A |
| Bias error when data valid rises | 2% or less | 0.0005% | fast_hot | Run A |
| Bias 2 us after a 10 us supply ramp, en high | 2% or less | 1.5e-7 % | fast_hot | Run A |
| OTA unity-gain frequency, 2 pF | 40 MHz or more | 95.8 MHz | tt | Run A |
| OTA phase margin, 2 pF | 55 degrees or more | 59.1 degrees | fast_hot | Run A |
| CMFB phase margin, 2 pF | 50 degrees or more | 61.3 degrees | fast_hot | Run A |
| Notch, trim searched at 27 C and held | 3% or less | 2.69% (code 1) | slow_cold | Run A |
| Same, 8 mismatch samples at tt | 3% or less | 0.78% | tt | Run A |
| Active power at 1.2 V | 1.2 mW or less | 0.65 mW | tt | Run A |
| Power-down current (stretch) | 2 uA or less | 1.6 uA | fast_hot | Run A |
| Model rows, logic bench, reset test, flow | | not built yet | | `signoff/pending` |

| Block figure | Budget | Figure | Corner | Run |
|---|---|---|---|---|
| Bitstream tone at -6 dBFS input | | -5.85 dBFS, SNDR 29 dB over 3 bins of a 256-cycle record | tt | Run A |
| First integrator during reset | | 10.4 mV differential | slow_cold | Run A |
| Comparator decision at 1 mV | 10 ns or less | 6.4 ns | slow_cold | Blocks |
| Comparator offset, 3 sigma of 8 samples | 5 mV or less | 4.3 mV | tt | Blocks |
| Capacitor-bank branch time constant | under 1 ns | 0.74 ns | slow_cold | Blocks |
| Reset switch time constant, full bank | under 100 ns | 7.9 ns | slow_cold | Blocks |
| Summer node time constant | 12 ns or less | 16.5 ns (18.0 at slow_cold) | tt | Blocks |
| OTA supply current, loaded DC gain | 250 uA, 40 dB | 243.5 uA, 40.7 dB | tt | `signoff sim ... ota --corner tt` |
| Bias current, ready after enable | 40 uA, 0.5 us | 35.3 uA, 0.12 us | tt | Blocks |
| Notch trim code at 27 C | not at either end | 1, 8, 15 | slow_cold, tt, fast_hot | Run A |
| IF input current in power-down | | 1.07 uA of leakage | fast_hot | Run A |

Every analog block is simulated as kit transistors. In the loop and wake-up benches the wake-up sequencer and trim
decoder run as their synthesized gate netlist in Icarus, through ngspice's d_cosim. The power and power-down benches
simulate the same gate netlist as kit transistors, so their currents include the logic.

The SNDR over a 256-cycle record rests on three in-band bins and is printed for reference only. The specification's
SNDR row is judged on the model, which is not built yet.

One loop run at tt (`make`, 288 cycles, about 36 us simulated) took 11 minutes 29 seconds of CPU on this machine in
a `signoff sim` run during this work, against the 4-minute budget. This budget is open in `signoff/pending`.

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
| `make extracted` | Extracts the drawn OTA and merges its parallel fingers into the netlist that the benches simulate |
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
| `layout/` | Magic script of the drawn core, the finger merge for its extraction, and the layout plot |
| `benches/` | ngspice decks, the notch rig and search, the loop's command bench and spectrum post-processing, and the crossed-corner runner |
| `rtl/` | Wake-up sequencer and trim decoder in SystemVerilog, the synthesis script and the gate-netlist writer |
| `model/` | Coefficient solve |
| `tools/` | Bitstream spectrum measurement and the trim search (Tcl) |
| `tests/` | Tests of the Tcl procedures and the finger merge, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, the copies of the locked limits, and the list of open items |
| `doc/` | Design-review table, failure notes, crossed-corner figures and the layout plot |
