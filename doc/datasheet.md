# DABIF datasheet

DABIF is a second-order continuous-time bandpass sigma-delta modulator macro for IHP SG13G2. You feed it a
differential low IF at 1 MHz and an 8 MHz clock, and it gives you a one-bit stream at 8 MS/s whose SNDR over the
100 kHz channel from 0.95 MHz to 1.05 MHz is its main figure. It wakes from power-down in about 2.2 us and draws under
2 uA when it is off with a clock of 100 ps edges, so it suits a duty-cycled receiver that sleeps most of the time.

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
          [ bias: beta multiplier, start-up, supply detector, VDD/2, bias_ready ]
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
| en | input | High enables the macro, low powers it down and resets the sequencer. May be tied high, because bias_ready waits for the supply |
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

## Connecting the macro

Drive clk with a CMOS clock at 8 MHz. The comparator decides on the rising edge, and bit changes one clock period
after the decision it carries, shortly after the next rising edge. Sample bit on the falling edge of clk, or on a
rising edge with a hold requirement under the shortest clock to output below. valid is launched from the same gated
clock, so it changes after a rising edge too.

| Output | Clock to output, rising clk at the pin (200 ps edges through 100 Ohm) to the output at mid-rail, 10 fF load | Source |
|---|---|---|
| bit | 0.416 ns (fast_hot, falling) to 0.934 ns (slow_cold, rising) | schematic, `clocking` bench in `make blocks` of the CI run that `doc/results.md` names |
| valid | changes after the rising edge. Not timed on transistors, so sample it on the falling edge of clk or through your own synchronizer | |

Slower clock edges delay bit. The bit figure is the kit flip-flop and output stage as transistors.

Drive inp and inn from a source of about 1 kOhm a leg, with the common mode at VDD/2. Full scale is VDD/2
differential peak, because the DAC swings between the rails, so your input level in dBFS is counted against the
supply of the part.

Set trim[3:0] once after you have trimmed the part (below) and keep it static. Tie en high, or raise it once the
supply is up. The macro holds valid low until its loop has settled, so you can gate your decimator with valid.

## Power modes and wake-up

| Mode | en | Supply current | Outputs |
|---|---|---|---|
| Active | high | 0.551 mA at tt (0.661 mW, `power` bench) | bit toggles, valid high after wake-up |
| Power-down | low | under 2 uA at fast_hot with clk running on 100 ps edges (`powerdown` bench). Slower clock edges draw more in the clock input buffer, and with 1 ns edges the current exceeds 2 uA. | bit low, valid low, DAC drivers floating |

Both currents are sign-off rows, and `doc/results.md` gives their figures for the run it names. The active current
(0.5506 mA) is that of the same run, read from the `power` bench's log.

When en rises, the bias starts and raises bias_ready once its start-up has let go and its supply detector has seen
the supply above its threshold. The sequencer synchronizes en and bias_ready, holds both integrators in reset for
seven clock cycles, releases them and raises valid six cycles later. It is reset asynchronously while en or
bias_ready is low. When en falls, valid falls at once, the integrators return to reset, the clock gate stops every
flip-flop but the enable synchronizer, the DAC drivers float and the bias is switched off.

You can tie en high and let the supply ramp, or raise en at any time after the supply is up. The bias holds its
current within 0.3% from 0.85 V up to 1.32 V, and the supply detector keeps bias_ready low until the supply has
passed its threshold, which follows the supply that the bias needs: 0.81 V to 0.86 V at the locked corners and
0.72 V to 0.96 V at the crossings of `doc/crossed_corners.md`, with a mismatch sigma of about 8 mV. The wake-up time
and the bias error at valid are sign-off rows (`wake_time`, `wake_bias`), each the worst of six cases at every
corner: supply ramps of 1 us, 10 us, 100 us and 1 ms with en tied high, and en rising just after and just before a
clock edge at full supply. The two slow ramps run on the bias block with the sequencer's shortest delay after
bias_ready, where the whole macro would take too long to simulate. In the CI run that `doc/results.md` names:

| Case | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1 us ramp, bias error at valid | 0.0004% | 0.0003% | 0.0004% |
| 10 us ramp | 0.28% | 0.0004% | 0.16% |
| 100 us ramp | 0.10% | 0.08% | 0.22% |
| 1 ms ramp | 0.16% | 0.16% | 0.28% |
| Supply when valid rises on the 1 ms ramp | 0.83 V | 0.86 V | 0.81 V |
| en to valid, worse phase of the clock | 2.13 us | 2.25 us | 2.13 us |

Ramps faster than 1 us or slower than 1 ms were not run. The detector has 25 mV to 41 mV of hysteresis, so a supply
droop that stays above the release keeps valid high. A droop below it drops bias_ready, and with it valid, resets
both integrators, and the macro wakes again as after a ramp. The detector draws nothing with en low.

![Wake-up at tt](wake.png)

The plot is the two phases of en at tt from the wake bench of the CI run. The bias current into one OTA overshoots
to about 200 uA for about 0.1 us as its start-up kick lets go, while both integrators are still held in reset, and
comes within 2% of its final 10.1 uA 0.30 us to 0.41 us after en (the bias block alone at tt, slow_cold, fast_hot and
ss, 85 C, 1.08 V with rppd at bcs, in scratch runs of the bias bench's circuit on the committed bias, 2026-12-21).

## Trim

The notch of the resonator is set by the 4-bit code on trim[3:0], which switches 15 thermometer units of constant
ratio (3.14% steps) into both integration capacitors. Trim once at 27 C and hold the code:

1. Apply a test tone or measure the noise spectrum of the bitstream, and find the code whose notch lies nearest
   fs/8. The notch falls as the code rises, so a bisection over the 16 codes takes four steps.
2. Store the code and apply it at every power-up. It needs no update with temperature or supply.

After trim the notch is within 1.6% of fs/8 at 27 C. Temperature and supply then move it by -2.01% at ss, 85 C
and 1.08 V with rppd at bcs, and by +1.13% at ss, -40 C and 1.32 V (schematic runs at the crossed corners,
`doc/crossed_corners.md`). The held notch at the locked corners is the sign-off row `notch`. A part that falls
exactly between two codes can reach 3.57% at ss, 85 C and 1.08 V by analysis, which exceeds the 3% limit and is open
in `signoff/pending`.

![Notch against the trim code at tt](notch_code.png)

## Performance

Every figure that a sign-off row judges is in `doc/results.md`, which `doc/results.tcl` writes from the reports of the
sign-off run that it names. Each row there gives its limit, the worst figure, the corner or mismatch sample where it
fell, the value at every corner, and whether it comes from the model, the schematic or the extracted layout. This
section explains those figures and gives the ones that no row makes, each with the run that made it.

### How the SNDR is judged

The specification's SNDR is judged on the real-number loop model, `model/dabif_model.sv`, whose block parameters come
from block simulations at the same corner (see "Model and its block parameters"). The peak is taken over input levels
from -40 dBFS to 0 dBFS in 2 dB steps. Each level is the mean over twelve input phases, 30 degrees apart, of a
16384-sample record with a Hann window, read at the input's own bin. A level counts as failed, and no level above it
is taken, when an integrator reaches its output limit or runs away in any phase, or when the tone of any phase reads
more than 1 dB from the input while the level's SNDR is 10 dB or more. In the CI run that `doc/results.md` names the
peak fell at 0 dBFS at every corner.

Read the SNDR figures with their spread. At the peak level, twelve sets of twelve noise seeds gave means with a
standard deviation of 0.12 dB at tt, 0.20 dB at slow_cold and 0.21 dB at fast_hot, and single records from 42.0 dB to
45.9 dB (`make records`, 2026-12-21, `doc/model_records.txt`). A block deck that changes only beyond the sixth digit
moves a peak as much: two model runs at fast_hot whose printed parameters agreed to six digits gave 43.26 dB and
43.83 dB.

### A part between two trim codes

The trim search lands each locked corner within 0.6% of a code at 27 C, but your part can sit anywhere between two
codes, up to half a step (1.56%) off. The model bench therefore also moves the notch by half a step in the direction
of its drift from 27 C (both directions at tt, which has no drift) by scaling every gain of both integrators, and the
project's row `model_sndr_between_codes` holds that peak to 42 dB.

| Corner | Drift from 27 C | Held notch of the shifted part |
|---|---|---|
| tt | 0 | +2.15% or -0.97% |
| slow_cold | +1.21% | +2.77% |
| fast_hot | -1.27% | -2.83% |

(model bench, the CI run that `doc/results.md` names.) At fast_hot such a part misses 42 dB, and the row stands open in
`signoff/pending`. Neither the comparator offset at its sampled 3 sigma, nor an infinite second-integrator Q, nor
summer weights chosen for the shifted notch closed the gap in the model (`doc/failures.md`), because it comes from
the 2.83% notch error itself. A smaller trim step is the remedy.

### Level of the peak on the transistors

The model's peak falls at 0 dBFS, beyond the -6 dBFS level of the loop rows, so `make levels` ran the transistor loop
at 0 dBFS and -2 dBFS at each corner on 2026-12-21, outside CI.

| Corner, level | Virtual-ground error | Integrator swings | Tone against the input |
|---|---|---|---|
| tt, 0 dBFS | 7.20 mV | 0.406 V, 0.395 V | +0.43 dB |
| tt, -2 dBFS | 7.11 mV | 0.409 V, 0.357 V | +0.41 dB |
| slow_cold, 0 dBFS | 6.74 mV | 0.354 V, 0.342 V | +0.40 dB |
| slow_cold, -2 dBFS | 6.60 mV | 0.365 V, 0.317 V | +0.45 dB |
| fast_hot, 0 dBFS | 7.19 mV | 0.432 V, 0.402 V | +0.38 dB |
| fast_hot, -2 dBFS | 7.66 mV | 0.438 V, 0.377 V | +0.38 dB |

Every run was stable, inside the 0.5 V swing of the loop rows and within 0.5 dB of its input.

### Excess delay

The excess loop delay is nominally one clock period plus the retiming flip-flop's clock to output. The stretch rows
`model_eld_loss` and `model_eld_stable` sweep it to 0.9 and 1.1 times nominal and hold the SNDR loss and the cycles at
an integrator's limit at -6 dBFS. The retiming flip-flop holds the decision only if the comparator's clock to output
exceeds the flip-flop's hold, which the project's row `retime_margin` checks at fast_hot against the kit's Liberty.

### Agreement with the transistors

Two correct simulations of a one-bit loop diverge within about 60 cycles, so the model is not compared with the
transistors in closed loop. The agreement bench (`agreement`) runs the transistor loop at tt for 256 measured cycles
at -6 dBFS. It then starts the model from the transistors' integrator and summer states at the first measured clock
edge and replays the transistor bitstream and IF input through the model's loop filter, with the direct path into the
summer, using the tt parameters. Two rows compare them: the first integrator's peak swing (`model_agreement`), and the
count of edges where the model's own decision differs from the transistor bit while the transistor summer exceeds
5 mV (`agreement_decisions`). A removed direct path or a flipped x2 weight misses 81 or 133 of 226 such edges in the
model's own tests (`tests/model.test`), so that row holds the count to 22. The replay also carries the comparator's
kickback and the integrators' common-mode steps, which the model leaves out.

### Long records

`make records` runs what CI does not: the SNDR against level at every corner, shown below, the spread of the peak
over noise seeds, and a 65536-sample record with a coherent tone at the peak level. It writes its figures to
`doc/model_records.txt`, which lists a corner whose run failed with its error. The run of 2026-12-21 gave:

| Corner | Peak SNDR, twelve phases | Mean and standard deviation over twelve seed sets | Single records | 65536 samples, one phase |
|---|---|---|---|---|
| tt | 44.17 dB | 44.38 dB, 0.12 dB | 42.00 dB to 45.87 dB | 44.33 dB |
| slow_cold | 43.67 dB | 43.96 dB, 0.20 dB | 42.49 dB to 45.48 dB | 43.55 dB |
| fast_hot | 43.83 dB | 43.59 dB, 0.21 dB | 42.22 dB to 45.21 dB | 43.26 dB |

### Overload

Your receiver will meet inputs far above full scale. The model bench runs 4096 cycles at -6 dBFS, then 400 cycles at
+6 dBFS, then -6 dBFS again, with each integrator clipped at its measured output limit. In the CI run that
`doc/results.md` names the integrators sat at their limit for 328 to 331 of the 400 cycles. Within 11 cycles after the
burst (15 at fast_hot) both integrators were back within 0.5 V, and the tone of the next 1024 cycles read -6 dBFS
within 1 dB. The clipping is what brings the loop back: with unbounded integrators the same burst leaves the model in
a runaway at tt and slow_cold (not at fast_hot).

The same burst was run once on the transistors at tt, outside CI (`make burst`, 2026-12-21): 256 cycles at -6 dBFS,
400 at +6 dBFS and 400 at -6 dBFS, with the extracted OTA. During the burst the first integrator reached 1.11 V and
the virtual-ground error 174 mV, so the OTAs left their linear range. One cycle after the burst the virtual-ground
error was back under the 50 mV stability limit, and from 9 cycles after it the tone of a 256-cycle record read -6 dBFS
within 1 dB.

## Model and its block parameters

The model advances the integrators and the summer node by their exact linear update between the clock edge, the
direct-path change and the DAC change of each period, and clips each integrator at its measured output limit. Its
bench (`model`) first searches the trim code at 27 C, then simulates the blocks at the corner's temperature with that
code held. The values below were printed by the model bench in the CI run that `doc/results.md` names.

| Parameter | How it is measured | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Trim code | Notch search at 27 C | 7 | 1 | 14 |
| Integrator 1 gain from x2 | AC at 1 MHz, loop opened for AC only | -6.314e6 rad/s | -6.352e6 rad/s | -6.197e6 rad/s |
| Integrator 2 gain from x1 | Same | 6.327e6 rad/s | 6.366e6 rad/s | 6.209e6 rad/s |
| Integrator 1 gain from the IF input | Same, IF driven | 2.019e6 rad/s | 2.031e6 rad/s | 1.980e6 rad/s |
| Q of integrators 1 and 2 | Phase of the same transfers | -458 and -144 | -331 and -137 | -563 and -153 |
| Summer weights of x1 and x2 | AC at 10 kHz | 0.2529 and -0.3565 | 0.2529 and -0.3566 | 0.2529 and -0.3565 |
| Summer step of the direct path | DC, bit high against low | -45.4 mV | -40.6 mV | -50.0 mV |
| Summer node time constant | Phase at 4.19 MHz | 37.9 ns | 43.8 ns | 32.4 ns |
| DAC level | DC, dacp - dacn | 1.197 V | 1.077 V | 1.317 V |
| Comparator delay | Decision at 1 mV | 3.03 ns | 7.24 ns | 2.19 ns |
| Clock to DAC change | Retiming flip-flop | 125.18 ns | 125.31 ns | 125.12 ns |
| Integrator output limit | Transient with the input overdriven | 1.168 V | 1.057 V | 1.277 V |
| Comparator offset | 3-sigma budget | 5 mV | 5 mV | 5 mV |
| Input noise over 100 kHz (estimate) | .noise of integrator 1 | 124 uV | 113 uV | 114 uV |
| Loaded DC gain of integrators 1 and 2 at 25 mV | DC sweep of the resonator (`benches/model_swing.sp`) | 124.5 and 119.8 | 123.2 and 118.5 | 126.4 and 122.4 |
| Same at 500 mV differential | Same | 120.5 and 115.9 | 122.0 and 117.3 | 109.1 and 106.1 |

The DAC's gain is the IF gain times the ratio of the input and DAC resistors (314.5 kOhm and 629 kOhm, both
0.5 um rppd). A negative Q is excess phase, which the OTA's finite bandwidth adds. Both integrators lag by a few
tenths of a degree.

The OTA's gain falls with its output swing, most at fast_hot, where the secant gain at 0.3, 0.4 and 0.5 V
differential is 97%, 93% and 86% of its small-signal value. The swing deck holds the resonator's DC loop closed,
drives each integrator's output from 25 mV to 600 mV with a floating current into the other integrator's summing node,
and prints the secant gain at seven levels. The model adds to each integrator the leak that the lost gain causes, the
virtual-ground error x/A(x) times the sum of the integrator's input conductances, beyond the small-signal share that
its measured Q already holds.

The noise is an estimate. Transient runs are noiseless and ngspice has no periodic noise analysis, so the first
integrator's output noise over the channel is taken from .noise with the loop opened, referred to the IF input,
and added to the model's input as a seeded Gaussian sequence held over each clock period. At about 120 uV rms it is
more than 60 dB below full scale and hardly moves the SNDR, which the one-bit quantizer's shaped noise sets.

### Four-pole and three-pole targets

The four-pole target was chosen over the three-pole one that the first design was built to. The model bench compares
them at every corner with the measured block parameters, the three-pole loop taking the summer weights of its own
coefficient solve and a summer pole of 16.5 ns, scaled by this corner's measured weights and time constant. Both
comparisons sweep -10 dBFS to 0 dBFS. The figures are from the model bench in the CI run that `doc/results.md` names.

| Peak SNDR | tt | slow_cold | fast_hot |
|---|---|---|---|
| Four-pole target, measured blocks | 44.17 dB | 43.67 dB | 43.83 dB |
| Three-pole target, measured blocks | 42.90 dB | 42.08 dB | 42.86 dB |
| Four-pole target, ideal blocks, exact notch, no offset | 44.88 dB | 44.88 dB | 44.88 dB |

The ideal loop reads 44.88 dB against the 44.8 dB of the loop equations in the design plan, over twelve input phases
in both. The four-pole target gains 1.0 dB to 1.6 dB over the three-pole one with the real blocks.

## Curves

![SNDR against input level at each corner](sndr_level.png)

![Output spectrum at the peak level](spectrum.png)

![Drawn OTA core and capacitor bank](layout_core.png)
