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

All figures below are on the schematic. They come from runs of `tclsh benches/crossed.tcl` (the script behind
`make crossed`, whose bench list now holds the detector bench) on the tree of the rebuilt bias on 2026-12-21: one of
every bench, then one of the bias, start-up, detector and wake benches after a capacitor on the detector's node was
removed, in which the detector bench stopped at ff_wcs_cold, and one of the detector bench after its ready output was
loaded with a flip-flop pin (`doc/failures.md`). The notch and block tables come from the first run, because that
capacitor carries no DC current, and the OTA and loaded-CMFB benches gave the same figures without it at the locked
corners. In the last run of each bench every row that it prints was met at every crossing, and none of the blocks
stopped working.

## Resonator notch

The trim code is searched at 27 C and held at the crossing's temperature. The bank is sized for its drawn wiring, so
on the schematic the search lands a little high.

| Crossing | Code | Error at 27 C | Held error |
|---|---|---|---|
| ss_cold_high | 1 | +0.27% | +1.41% |
| ff_hot_low | 14 | +0.25% | -1.62% |
| ss_bcs_cold | 14 | +0.37% | +0.71% |
| ss_bcs_hot | 14 | +0.37% | -1.64% |
| ff_wcs_cold | 1 | +0.20% | +1.29% |
| ff_wcs_hot | 1 | +0.20% | -1.10% |

No crossing picks code 0 or 15. The drift from 27 C lies between -2.01% (ss_bcs_hot) and +1.13% (ss_cold_high), so a
process that falls half a step (1.56%) from a code can be held 3.57% off at ss_bcs_hot, over the 3% limit. Before
the bias was rebuilt the drift spanned -1.35% to +1.24% and the bound was 2.91%. A bias whose current rises less with
temperature did not narrow it (`doc/failures.md`), and the cause was not traced further. This stays open as
`notch_trim_range` in signoff/pending.

## Blocks

| Crossing | OTA UGF, PM, CMFB PM (2 pF), bias current | OTA gain into 75 kOhm | CMFB PM in resonator | Summer tau | Comparator decision at 1 mV | Branch and reset tau |
|---|---|---|---|---|---|---|
| ss_cold_high | 98.7 MHz, 69.5, 86.2 deg, 6.90 uA | 40.9 dB | 84.6 deg | 44.1 ns | 2.96 ns | 0.42 ns, 4.2 ns |
| ff_hot_low | 130.3 MHz, 65.1, 84.4 deg, 13.99 uA | 40.7 dB | 87.5 deg | 32.9 ns | 3.04 ns | 0.51 ns, 5.4 ns |
| ss_bcs_cold | 127.8 MHz, 66.2, 88.6 deg, 8.95 uA | 41.2 dB | 93.9 deg | 32.2 ns | 7.24 ns | 0.67 ns, 6.6 ns |
| ss_bcs_hot | 121.6 MHz, 66.4, 87.5 deg, 14.45 uA | 40.3 dB | 93.7 deg | 32.9 ns | 5.04 ns | 0.76 ns, 8.2 ns |
| ff_wcs_cold | 94.9 MHz, 69.0, 85.6 deg, 6.80 uA | 40.6 dB | 84.3 deg | 44.3 ns | 3.12 ns | 0.43 ns, 4.4 ns |
| ff_wcs_hot | 91.5 MHz, 69.6, 85.3 deg, 10.65 uA | 39.7 dB | 84.9 deg | 45.2 ns | 3.04 ns | 0.59 ns, 6.5 ns |

The OTA's gain into its load stays at its 40 dB budget (set at tt) or within 0.3 dB under it at ff_wcs_hot (39.7 dB).
The old bias gave as little as 38.6 dB at ss_bcs_hot, where it lost current with the 1.08 V supply.

## Bias, supply detector and wake-up

| Crossing | bias_ready after en, bias off its final value then | Bias supply current | Detector threshold, release | Bias departure from the release to 1.32 V | Ramp start-up, bias error 2 us after a 10 us ramp |
|---|---|---|---|---|---|
| ss_cold_high | 0.21 us, 25.5% | 27.2 uA | 858.8 mV, 834.2 mV | 0.23% | 3e-8 % |
| ff_hot_low | 0.29 us, 8.3% | 47.8 uA | 805.9 mV, 764.7 mV | 0.25% | 5e-7 % |
| ss_bcs_cold | 0.33 us, 4.5% | 32.2 uA | 897.2 mV, 871.3 mV | 0.18% | 2e-7 % |
| ss_bcs_hot | 0.45 us, 1.1% | 48.5 uA | 955.4 mV, 915.6 mV | 0.11% | 1e-6 % |
| ff_wcs_cold | 0.23 us, 24.3% | 25.6 uA | 723.7 mV, 694.9 mV | 0.21% | 5e-8 % |
| ff_wcs_hot | 0.28 us, 13.7% | 37.0 uA | 739.1 mV, 700.7 mV | 0.32% | 9e-9 % |

bias_ready marks the end of the start-up, not a settled bias: the bias is within 2% of its final value 0.3 us to
0.41 us after en (scratch runs of the bias block at the locked corners and ss_bcs_hot), well before data-valid.

The wake bench powers the macro up with en tied high through 1 us and 10 us supply ramps and runs both phases of en at
full supply, and runs the bias block with the sequencer's shortest delay through 100 us and 1 ms ramps. The table
gives each ramp's bias error when data-valid rises, and the worst enable-to-valid time of the phases.

| Crossing | 1 us | 10 us | 100 us | 1 ms | Enable to valid |
|---|---|---|---|---|---|
| ss_cold_high | 0.0004% | 0.43% | 0.14% | 0.23% | 2.13 us |
| ff_hot_low | 0.0003% | 0.19% | 0.13% | 0.18% | 2.13 us |
| ss_bcs_cold | 0.0003% | 0.0003% | 0.08% | 0.15% | 2.25 us |
| ss_bcs_hot | 0.0002% | 0.0002% | 0.03% | 0.07% | 2.25 us |
| ff_wcs_cold | 0.0004% | 0.37% | 0.11% | 0.18% | 2.13 us |
| ff_wcs_hot | 0.0004% | 0.22% | 0.18% | 0.24% | 2.13 us |

The crossing that the old bias left open with en tied high, ss_cold_high (4.52% on a 10 us ramp), now gives 0.43%.

## Not run at the crossings

The loop, power and power-down benches were not run at the crossings. The loop takes about 20 minutes of CPU a run,
and its trim search now follows every corner, so the notch figures above are the crossings' check of that search.
