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
sections 2 and 3).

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

RESULTS_TABLE

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys with `read_slang`, Tcl 8.6 with tcllib, and the
sign-off command `signoff`, which this project uses but does not contain. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Runs the modulator at the typical corner and prints the bitstream's tone (`tone_dbfs`, `tone_error_db`) and in-band SNDR (`sndr_db`) |
| `make test` | What CI runs: synthesizes the logic, runs the spectrum tests, runs `signoff run signoff/dabif.toml` whole and prints `signoff/pending` |
| `make coefficients` | Prints the loop coefficients and resistor values from the impulse-response match |
| `make netlist` | Resynthesizes the logic and refreshes the committed gate netlist `circuit/dabif_logic.sp` |

## Tree

| Folder | Contents |
|---|---|
| `circuit/` | One block a file: leaf blocks (`dabif_ota`, `dabif_capbank`, `dabif_summer`, `dabif_comparator`, `dabif_dac`, `dabif_bias`) and their parents (`dabif_integrator`, `dabif_resonator`, `dabif_clocking`, `dabif_modulator`), and the generated gate netlist |
| `benches/` | ngspice decks, the notch search and the loop's spectrum post-processing |
| `rtl/` | Wake-up sequencer and trim decoder in SystemVerilog, the synthesis script and the gate-netlist writer |
| `model/` | Coefficient solve |
| `tools/` | Bitstream spectrum measurement (Tcl) |
| `tests/` | Tests of the spectrum measurement, and planted faults under `tests/faults/` |
| `signoff/` | Sign-off configuration, the copy of the locked limits, and the list of open items |
| `doc/` | Design-review table and design-failure notes |
