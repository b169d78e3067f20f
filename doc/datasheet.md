# DABIF datasheet

DABIF is a second-order continuous-time bandpass sigma-delta modulator macro for IHP SG13G2. It converts a
differential low IF at 1 MHz into a one-bit stream at 8 MS/s, and is specified by its SNDR over the 100 kHz channel
from 0.95 MHz to 1.05 MHz. It wakes from power-down in about 2 us and draws under 2 uA when it is off, so it suits a
duty-cycled receiver that sleeps most of the time.

## Block diagram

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

The two active-RC integrators form a resonator at fs/8. A resistive summer adds their outputs and a direct path
from the comparator's SR latch, and its node capacitor sets a pole near 38 ns that acts as the loop's fourth pole.
The comparator samples the sum on the rising clock edge. A flip-flop retimes the decision, so the NRZ resistor DAC
feeds it back one full clock period later. The summer weights are solved so that the sampled impulse response of this
delayed loop equals that of the delay-free target loop, whose noise transfer function has its zeros at fs/8
(Northemann et al., "Excess Loop Delay compensated Electro-Mechanical Bandpass Sigma-Delta Modulator for
Gyroscopes", Procedia Chemistry 1 (2009), sections 2 and 3).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| clk | input | 8 MHz CMOS clock, may run while en is low |
| en | input | High enables the macro, low powers it down and resets the sequencer |
| inp, inn | input | IF input, common mode VDD/2 plus or minus 0.1 V |
| trim[3:0] | input | Integration-capacitor code, static |
| bit | output | Retimed one-bit stream, changes after the rising clk edge |
| valid | output | High once the loop has settled after en |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 V to 1.32 V |
| Temperature | -40 C to 85 C |
| Clock | 8 MHz, the IF band scales with it |
| Input full scale | VDD/2 differential peak (0.6 V at 1.2 V), so dBFS is counted against the supply |
| Input source | Each leg through about 1 kOhm. The input resistors are 314.5 kOhm to the virtual ground |
| Output load | One gate input and some wire (10 fF was simulated) |

## Results

The figures come from three kinds of source, named in each row. *Extracted* means the drawn OTA and capacitor bank
simulated through their extraction, with the other blocks as schematics with estimated wire loads. *Schematic* means
all blocks as schematics. *Model* means the real-number loop model of `model/dabif_model.sv`, whose block parameters
come from block simulations at the same corner (below). The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V,
-40 C, rppd and cap_cmim wcs) and fast_hot (ff, 1.32 V, 85 C, rppd and cap_cmim bcs). Each figure was printed by a
`signoff sim` run of its bench on this design (2026-12-20 for the transistor rows, 2026-12-21 for the model, logic and
flow rows), and the worst of the three corners is given. The mismatch row is from the CI run of 2026-12-20 on
commit 38f3c21, whose circuits are those of this release.

| Figure | Limit | Value | Corner | Source and bench |
|---|---|---|---|---|
| Peak in-band SNDR over 100 kHz | 42 dB or more | 43.22 dB (43.27 dB, 44.09 dB) | fast_hot (slow_cold, tt) | model, `model` |
| SNDR loss with the excess delay 10% off (stretch) | 3 dB or less | 1.27 dB | fast_hot | model, `model` |
| Cycles at the integrator limit at -6 dBFS, delay 10% off (stretch) | 0 | 0 | every corner | model, `model` |
| First-integrator swing, model against transistors | within 10% | 3.76% | tt | model and extracted, `agreement` |
| Loop virtual-ground error at -6 dBFS | 50 mV or less | 6.22 mV | fast_hot | extracted, `loop` |
| Integrator peak swings at -6 dBFS | 0.5 V or less | 0.403 V and 0.281 V | fast_hot | extracted, `loop` |
| Tone in the bitstream against the -6 dBFS input | within 1 dB | 0.358 dB | slow_cold | extracted, `loop` |
| Same, 8 mismatch samples at tt | within 1 dB | 0.49 dB | tt | extracted, `loop` |
| Enable to data valid | 3 us or less | 2.13 us | slow_cold | extracted, `wake` |
| Bias error when valid rises | 2% or less | 0.0008% | fast_hot | extracted, `wake` |
| Notch, trim searched at 27 C and held | within 3% of fs/8 | 1.29% (code 14) | fast_hot | extracted, `notch` |
| OTA unity-gain frequency, 2 pF | 40 MHz or more | 109.9 MHz | tt | extracted, `ota` |
| OTA phase margin, 2 pF | 55 degrees or more | 64.9 degrees | fast_hot | extracted, `ota` |
| CMFB phase margin, 2 pF | 50 degrees or more | 84.6 degrees | fast_hot | extracted, `ota` |
| Active power | 1.2 mW or less | 0.659 mW | tt | extracted, `power` |
| Power-down current (stretch) | 2 uA or less | 1.67 uA | fast_hot | extracted, `powerdown` |
| Logic testbench failures | 0 | 0 | | RTL and gate netlist in Icarus, `sequencer` |
| Logic outputs unknown after reset | 0 | 0 | | gate netlist in Icarus, `sequencer` |
| Setup and hold slack of the routed logic, 5% derate | 0 ns or more | 9.432 ns and 0.116 ns | slow and fast Liberty | routed, `flow` |
| Detailed-route violations | 0 | 0 | | routed, `flow` |

The SNDR row is the peak over input levels from -40 dBFS to 0 dBFS in 2 dB steps, each level being the mean over
four fixed input phases of a 16384-sample record with a Hann window. The SNDR of a one-bit bandpass loop moves by 1 dB
to 2 dB from one input phase to the next, and a change in the sixth digit of a block parameter moves the mean by about
0.1 dB, so read the figures as plus or minus 0.3 dB. The peak falls at 0 dBFS at every corner.

## Model and its block parameters

The model advances the integrators and the summer node by their exact linear update between the clock edge, the
direct-path change and the DAC change of each period, and clips each integrator at its measured output limit. Its
bench (`model`) first searches the trim code at 27 C, then simulates the blocks at the corner's temperature with that
code held:

| Parameter | How it is measured | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Trim code | Notch search at 27 C | 7 | 1 | 14 |
| Integrator 1 gain from x2 | AC at 1 MHz, loop opened for AC only | -6.314e6 rad/s | -6.352e6 rad/s | -6.197e6 rad/s |
| Integrator 2 gain from x1 | Same | 6.327e6 rad/s | 6.366e6 rad/s | 6.209e6 rad/s |
| Integrator 1 gain from the IF input | Same, IF driven | 2.019e6 rad/s | 2.031e6 rad/s | 1.980e6 rad/s |
| Q of integrators 1 and 2 | Phase of the same transfers | -459 and -145 | -331 and -137 | -564 and -154 |
| Summer weights of x1 and x2 | AC at 10 kHz | 0.2458 and -0.3455 | 0.2459 and -0.3455 | 0.2458 and -0.3454 |
| Summer step of the direct path | DC, bit high against low | -47.5 mV | -42.5 mV | -52.3 mV |
| Summer node time constant | Phase at 4.19 MHz | 37.4 ns | 43.3 ns | 31.9 ns |
| DAC level | DC, dacp - dacn | 1.197 V | 1.077 V | 1.317 V |
| Comparator delay | Decision at 1 mV | 3.03 ns | 7.24 ns | 2.19 ns |
| Clock to DAC change | Retiming flip-flop | 125.18 ns | 125.31 ns | 125.12 ns |
| Integrator output limit | Transient with the input overdriven | 1.168 V | 1.057 V | 1.277 V |
| Comparator offset | 3-sigma budget | 5 mV | 5 mV | 5 mV |
| Input noise over 100 kHz (estimate) | .noise of integrator 1 | 124 uV | 113 uV | 114 uV |

The DAC's gain is the IF gain times the ratio of the input and DAC resistors (314.5 kOhm and 629 kOhm, both
0.5 um rppd). A negative Q is excess phase, which the OTA's finite bandwidth adds. Both integrators lag by a few
tenths of a degree.

The noise is an estimate. Transient runs are noiseless and ngspice has no periodic noise analysis, so the first
integrator's output noise over the channel is taken from .noise with the loop opened, referred to the IF input,
and added to the model's input as a seeded Gaussian sequence held over each clock period. At about 120 uV rms it is
more than 60 dB below full scale and hardly moves the SNDR, which the one-bit quantizer's shaped noise sets.

### Four-pole and three-pole targets

The four-pole target was chosen over the three-pole one that the first design was built to. The model bench compares
them at every corner with the measured block parameters, the three-pole loop taking the summer weights of its own
coefficient solve and a summer pole of 16.5 ns, scaled by this corner's measured weights and time constant.

| Peak SNDR | tt | slow_cold | fast_hot |
|---|---|---|---|
| Four-pole target, measured blocks | 44.09 dB | 43.27 dB | 43.22 dB |
| Three-pole target, measured blocks | 42.76 dB | 42.25 dB | 42.82 dB |
| Four-pole target, ideal blocks, exact notch, no offset | 44.80 dB | 44.80 dB | 44.80 dB |

The ideal loop reads 44.80 dB, the figure of the loop equations in the design plan (44.8 dB over twelve input
phases), so the model agrees with the plan at its own parameters. The four-pole target gains 0.4 dB to 1.3 dB over the
three-pole one with the real blocks.

### Worst-corner budget

The worst corner is fast_hot, at 1.58 dB below the ideal loop. Its notch is held 1.29% low at 85 C, its integrator
Q values are -564 and -154, the comparator offset is 5 mV and its summer pole is 31.9 ns against the 38 ns of the
coefficient solve.

### Excess delay

The excess loop delay is nominally one clock period plus the retiming flip-flop's clock to output. Swept to 0.9 and
1.1 times nominal, the peak SNDR falls by 1.27 dB at most (fast_hot), and no integrator reaches its output limit at
-6 dBFS.

### Agreement with the transistors

Two correct simulations of a one-bit loop diverge within about 60 cycles, so the model is not compared with the
transistors in closed loop. The agreement bench (`agreement`) runs the transistor loop at tt for 256 measured cycles
at -6 dBFS, then replays its bitstream and IF input through the model's loop filter with the tt parameters, from the
instant the integrators were released. Over the same 256 cycles the first integrator peaks at 0.3368 V in the model
against 0.3499 V on the transistors (3.76%), and the second at 0.2451 V against 0.2575 V. The replay also carries the
comparator's kickback and the integrators' common-mode steps, which the model leaves out.

### Long records

`make records` runs what CI does not: the SNDR against level at every corner, shown below, and a 65536-sample record
with a coherent tone at the peak level. It writes its figures to `doc/model_records.txt`, which lists a corner whose
run failed with its error. The run of 2026-12-21 gave these 65536-sample figures, with one input phase each:

| Corner | Peak SNDR, 16384 samples, four phases | SNDR at the peak level, 65536 samples |
|---|---|---|
| tt | 44.09 dB | 44.15 dB |
| slow_cold | 43.27 dB | 44.27 dB |
| fast_hot | 43.22 dB | 43.10 dB |

## Overload

A receiver will meet inputs far above full scale. The model bench runs 4096 cycles at -6 dBFS, then 400 cycles at
+6 dBFS, then -6 dBFS again, with each integrator clipped at its measured output limit. During the burst the
integrators sit at their limit for 324 to 335 of the 400 cycles. Within 11 cycles after the burst (13 at fast_hot)
both integrators are back within 0.5 V, and the tone of the next 1024 cycles reads -6 dBFS within 1 dB. The clipping
is what brings the loop back: with unbounded integrators the same burst leaves the model in a runaway at tt and
slow_cold (not at fast_hot).

The same burst was run once on the transistors at tt, outside CI (`make burst`, 2026-12-21): 256 cycles at -6 dBFS,
400 at +6 dBFS and 400 at -6 dBFS, with the extracted OTA. During the burst the first integrator reached 1.11 V and
the virtual-ground error 174 mV, so the OTAs left their linear range. One cycle after the burst the virtual-ground
error was back under the 50 mV stability limit, and from 9 cycles after it the tone of a 256-cycle record read
-6 dBFS within 1 dB. The bench's first post-processing looked for 1024-cycle windows, which do not fit in the 400
cycles after the burst, and printed no recovery (-1). The recovery above is from `benches/burst_post.tcl`, which
replaced it, run on the same simulation's files.

## Power modes and wake-up

| Mode | en | Supply current | Outputs |
|---|---|---|---|
| Active | high | 0.549 mA at tt (0.659 mW) | bit toggles, valid high after wake-up |
| Power-down | low | 1.67 uA at fast_hot with clk running | bit low, valid low, DAC drivers floating |

When en rises, the bias starts and raises bias_ready once its start-up has let go. The sequencer synchronizes en and
bias_ready, holds both integrators in reset for seven clock cycles, releases them and raises valid six cycles
later. It is reset asynchronously while en or bias_ready is low, so a supply ramp with en already high cannot leave
it in a random state. When en falls, valid falls at once, the integrators return to reset, the clock gate stops
every flip-flop but the enable synchronizer, the DAC drivers float and the bias is switched off. Valid follows en by
2.00 us at tt and 2.13 us at slow_cold, for the later of the two phases of en against clk.

![Wake-up at tt](wake.png)

## Trim

The notch of the resonator is set by the 4-bit code on trim[3:0], which switches 15 thermometer units of constant
ratio (3.14% steps) into both integration capacitors. Trim once at 27 C and hold the code:

1. Apply a test tone or measure the noise spectrum of the bitstream, and find the code whose notch lies nearest
   fs/8. The notch falls as the code rises, so a bisection over the 16 codes takes four steps.
2. Store the code and apply it at every power-up. It needs no update with temperature or supply.

After trim the notch is within 1.6% of fs/8 at 27 C. rppd's temperature coefficient then moves it by up to -1.35%
at 85 C and +1.24% at -40 C, so it stays within 3% over temperature at the locked corners (1.29% at fast_hot).
A part that falls exactly between two codes can reach 2.91% at ff, 85 C and 1.08 V, by analysis.

![Notch against the trim code at tt](notch_code.png)

## Curves

![SNDR against input level at each corner](sndr_level.png)

![Output spectrum at the peak level](spectrum.png)

![Drawn OTA core and capacitor bank](layout_core.png)
