# Crossed corners

The locked corners pair slow transistors with a low supply, the cold end and slow passives, and fast transistors with
a high supply, the hot end and fast passives. A part can also meet the other pairings, so each block's shortest bench
was run once at six crossings of the specification's ranges. `make crossed` writes the scratch configuration
build/crossed/dabif_crossed.toml (the project's configuration with these corners added) and runs the benches four at
a time. The locked corners are not changed by it.

| Crossing | Transistors | Supply | Temperature | rppd and cap_cmim |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs_cold | ss | 1.08 V | -40 C | bcs |
| ss_bcs_hot | ss | 1.08 V | 85 C | bcs |
| ff_wcs_cold | ff | 1.08 V | -40 C | wcs |
| ff_wcs_hot | ff | 1.08 V | 85 C | wcs |

All figures below are on the schematic. They come from two runs of `tclsh benches/crossed.tcl` (the script behind
`make crossed`) on this tree on 2026-12-20, one with the notch bench alone and one with the other benches. Every
locked row that these benches print was met at every crossing (48 row checks), and none of the blocks stopped working.

## Resonator notch

The trim code is searched at 27 C and held at the crossing's temperature. The bank is sized for its drawn wiring, so
on the schematic the search lands a little high.

| Crossing | Code | Error at 27 C | Held error |
|---|---|---|---|
| ss_cold_high | 1 | +0.94% | +2.18% |
| ff_hot_low | 14 | +0.49% | -0.86% |
| ss_bcs_cold | 14 | +0.32% | +1.54% |
| ss_bcs_hot | 14 | +0.32% | -1.01% |
| ff_wcs_cold | 1 | +0.79% | +1.99% |
| ff_wcs_hot | 1 | +0.79% | -0.53% |

No crossing picks code 0 or 15. The drift from 27 C lies between -1.35% (ff_hot_low) and +1.24% (ss_cold_high), so a
process that falls half a step (1.56%) from a code can be held 2.91% off at ff_hot_low. That bound is under the 3%
limit but has little margin, and it stays open as `notch_trim_range` in signoff/pending.

## Blocks

| Crossing | OTA UGF, PM, CMFB PM (2 pF) | OTA gain into 75 kOhm | CMFB PM in resonator | Summer tau | Comparator decision at 1 mV | Branch and reset tau | Wake-up, bias error at valid |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 116.5 MHz, 68.7, 79.5 deg | 42.7 dB | 81.2 deg | 43.5 ns | 2.96 ns | 0.41 ns, 4.2 ns | 2.13 us, 0.0007% |
| ff_hot_low | 98.2 MHz, 65.6, 78.4 deg | 39.4 dB | 83.2 deg | 32.4 ns | 3.04 ns | 0.49 ns, 5.3 ns | 2.00 us, 0.0006% |
| ss_bcs_cold | 127.8 MHz, 65.8, 80.6 deg | 41.7 dB | 90.4 deg | 31.7 ns | 7.24 ns | 0.64 ns, 6.5 ns | 2.13 us, 0.0004% |
| ss_bcs_hot | 89.5 MHz, 67.0, 80.6 deg | 38.6 dB | 90.7 deg | 32.4 ns | 5.04 ns | 0.72 ns, 8.1 ns | 2.00 us, 0.0004% |
| ff_wcs_cold | 114.7 MHz, 68.0, 78.8 deg | 42.5 dB | 80.9 deg | 43.8 ns | 3.12 ns | 0.42 ns, 4.3 ns | 2.13 us, 0.0008% |
| ff_wcs_hot | 82.9 MHz, 69.4, 79.4 deg | 39.5 dB | 81.0 deg | 44.7 ns | 3.04 ns | 0.57 ns, 6.5 ns | 2.13 us, 0.0009% |

The start-up bench (supply ramp with en high) settles to within 1e-7 % at every crossing. The OTA's gain into its
load falls under its 40 dB budget (set at tt, where it is 40.8 dB) at the three crossings that are hot with a 1.08 V
supply, down to 38.6 dB at ss_bcs_hot. At the locked fast_hot corner it is 40.2 dB. The bias bench's current at the moment ready rises is up to 2.38% from its final value (ss_bcs_hot),
but it settles well before data-valid, where the wake-up bench reads 0.0009% at worst.

The wake-up figures in the table are for the two phases of en at full supply, from the bench as it stood on
2026-12-20. Since the supply detector was added, the wake bench also powers up with en tied high through a 10 us
supply ramp. Run on 2026-12-21 at two crossings through a copy of the configuration with those corners added, that
case gave 2.07 us with the bias 2% or less off at ss_bcs_hot, but raised valid with the bias 4.52% low at
ss_cold_high, against the row's 2%. That case is open in `signoff/pending` (`wake_ramp_crossing`), and the other
crossings were not run with it.

## Not run at the crossings

The loop, power and power-down benches were not run at the crossings. The loop takes about 20 minutes of CPU a run,
and its trim search now follows every corner, so the notch figures above are the crossings' check of that search.
