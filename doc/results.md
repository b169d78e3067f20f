# DABIF results

Written by doc/results.tcl from the reports of `signoff run`, do not edit. Each row gives the worst figure
that the sign-off found over the corners and mismatch samples that the row is judged at, and where it fell.
A stretch row is printed and gates nothing. A pending row is listed with its reason in `signoff/pending`.
A source reads schematic when the sign-off judged the row on a netlist in which at least one block is not
extracted from a layout. The sign-off's notes name those blocks.

## dabif_core

Run of commit 8ac10f2, report of 2026-12-21 18:56 UTC, verdict PASS.

| Row | Limit | Figure | Where | Source | Status | Each corner or sample |
|---|---|---|---|---|---|---|
| Extracted OTA unity-gain frequency, 2 pF load (`ota_ugf`) | 40 MHz or more | 91.203 MHz | slow_cold | extracted | met | tt 110.4268, slow_cold 91.20336, fast_hot 139.7857 |
| Extracted OTA phase margin, 2 pF load (`ota_pm`) | 55 deg or more | 64.245 deg | fast_hot | extracted | met | tt 67.598, slow_cold 70.5647, fast_hot 64.2447 |
| Extracted CMFB loop phase margin, 2 pF load (`ota_cmfb_pm`) | 50 deg or more | 82.573 deg | fast_hot | extracted | met | tt 85.35555, slow_cold 88.88282, fast_hot 82.57278 |

| Planted fault | Status | Result |
|---|---|---|
| layout_cascode_drain | pass | caught by lvs:dabif_ota_core: sg13_lv_nmos: 28 in the layout, 27 in the schematic (parallel ones as one) |

## dabif

Run of commit 8ac10f2, report of 2026-12-21 19:15 UTC, verdict OPEN.

| Row | Limit | Figure | Where | Source | Status | Each corner or sample |
|---|---|---|---|---|---|---|
| Loop stable: peak differential virtual-ground error of either OTA, -6 dBFS, 256 cycles (`loop_stable`) | 50 mV or less | 6.0563 mV | tt | schematic | met on the schematic | tt 6.056298, slow_cold 5.276353, fast_hot 5.861118 |
| First integrator peak differential swing, -6 dBFS, 256 cycles (`loop_int1_swing`) | 0.5 V or less | 0.35342 V | tt | schematic | met on the schematic | tt 0.3534204, slow_cold 0.3300925, fast_hot 0.2998999 |
| Second integrator peak differential swing, -6 dBFS, 256 cycles (`loop_int2_swing`) | 0.5 V or less | 0.2576 V | fast_hot | schematic | met on the schematic | tt 0.2407621, slow_cold 0.2401261, fast_hot 0.2576036 |
| In-band tone in the bitstream against the -6 dBFS input, 256 cycles (`loop_tone`) | 1.0 dB or less | 0.447 dB | fast_hot | schematic | met on the schematic | tt 0.303, slow_cold 0.355, fast_hot 0.447 |
| In-band tone against the -6 dBFS input, 8 mismatch samples at typical (`loop_tone_mismatch`) | 1.0 dB or less | 0.43 dB | tt sample 3 | schematic | met on the schematic | tt sample 1 0.207, tt sample 2 0.329, tt sample 3 0.43, tt sample 4 0.171, tt sample 5 0.146, tt sample 6 0.304, tt sample 7 0.391, tt sample 8 0.345 |
| Enable to data-valid (`wake_time`) | 3.0 us or less | 2.1296 us | slow_cold | schematic | met on the schematic | tt 2.00439, slow_cold 2.12959, fast_hot 2.0043 |
| Bias error against its final value when data-valid rises (`wake_bias`) | 2.0 % or less | 1.2588 % | fast_hot | schematic | met on the schematic | tt 0.55909156303, slow_cold 0.00041767081693, fast_hot 1.2588309172 |
| Bias error against its operating point 2 us after a 10 us supply ramp with enable high (`bias_startup`) | 2.0 % or less | 1.3834e-08 % | fast_hot | schematic | met on the schematic | tt 5.27671e-09, slow_cold 2.76746e-09, fast_hot 1.3834e-08 |
| OTA unity-gain frequency, 2 pF load (`ota_ugf`) | 40 MHz or more | 91.203 MHz | slow_cold | schematic | met on the schematic | tt 110.4268, slow_cold 91.20336, fast_hot 139.7857 |
| OTA phase margin, 2 pF load (`ota_pm`) | 55 deg or more | 64.245 deg | fast_hot | schematic | met on the schematic | tt 67.598, slow_cold 70.5647, fast_hot 64.2447 |
| CMFB loop phase margin, 2 pF load (`ota_cmfb_pm`) | 50 deg or more | 82.573 deg | fast_hot | schematic | met on the schematic | tt 85.35555, slow_cold 88.88282, fast_hot 82.57278 |
| Resonator notch against fs/8, trim set at 27 C and held (`notch`) | 3.0 % or less | 1.284 % | fast_hot | schematic | met on the schematic | tt 0.588, slow_cold 1.19, fast_hot 1.284 |
| Resonator notch against fs/8, trim set at 27 C, 8 mismatch samples (`notch_mismatch`) | 3.0 % or less | 0.662 % | tt sample 8 | schematic | met on the schematic | tt sample 1 0.542, tt sample 2 0.64, tt sample 3 0.511, tt sample 4 0.632, tt sample 5 0.617, tt sample 6 0.535, tt sample 7 0.58, tt sample 8 0.662 |
| Active power with the loop running (`active_power`) | 1.2 mW or less | 0.66074 mW | tt | schematic | met on the schematic | tt 0.66073872 |
| Model peak in-band SNDR over 100 kHz with the corner's block parameters (`model_sndr`) | 42 dB or more | 43.67 dB | slow_cold | model | met on the schematic | tt 44.17, slow_cold 43.67, fast_hot 43.83 |
| Model against transistors, first-integrator peak swing over the same 256-cycle run (`model_agreement`) | 10 % or less | 5.25 % | tt | model and extracted | met on the schematic | tt 5.25 |
| Self-checking sequencer bench around the model (`logic_bench`) | 0 failures or less | 0 failures | Icarus, no corner | logic in Icarus | met | 0.0 |
| Unknown outputs after reset in Icarus (`logic_reset`) | 0 outputs or less | 0 outputs | Icarus, no corner | logic in Icarus | met | 0.0 |
| Worst setup slack, slow and fast, 5% derate (`flow_setup`) | 0 ns or more | 9.378 ns | committed netlist at the slow corner, from bias_ready to _59_/RESET_B (max delay) | routed and committed logic | met | 9.378 |
| Worst hold slack, slow and fast, 5% derate (`flow_hold`) | 0 ns or more | 0.078 ns | committed netlist at the fast corner, from _59_/Q to clock_enable (output) | routed and committed logic | met | 0.078 |
| Detailed-route violations (`flow_violations`) | 0 violations or less | 0 violations | routed layout | routed logic | met | 0.0 |
| Power-down supply current (`powerdown_current`) | 2.0 uA or less | 1.7246 uA | fast_hot | schematic | met on the schematic (stretch) | fast_hot 1.72457 |
| Model peak SNDR loss with excess delay 10% above or below nominal (`model_eld_loss`) | 3.0 dB or less | 1.37 dB | fast_hot | model | met on the schematic (stretch) | tt 0.66, slow_cold 0.49, fast_hot 1.37 |
| Model cycles with an integrator at its output limit, -6 dBFS, excess delay 10% above or below nominal (`model_eld_stable`) | 0 cycles or less | 0 cycles | tt | model | met on the schematic (stretch) | tt 0.0, slow_cold 0.0, fast_hot 0.0 |
| CMFB loop phase margin of either OTA inside the loaded resonator, smallest trim code (`cmfb_loaded_pm`) | 45 deg or more | 85.283 deg | fast_hot | schematic | met on the schematic | tt 87.84061, slow_cold 91.9398, fast_hot 85.28284 |
| Model peak in-band SNDR with the notch moved half a trim step in the direction of its drift from 27 C, for a part between two codes (`model_sndr_between_codes`) | 42 dB or more | 41.74 dB | fast_hot | model | missed on the schematic | tt 43.24, slow_cold 42.34, fast_hot 41.74 |
| Comparator clock to output less the largest hold of the retiming flip-flop (sg13g2_dfrbp_1, D against the rising CLK) in the kit's Liberty of that process (`retime_margin`) | 0.1 ns or more | 0.8398 ns | fast_hot | schematic | met on the schematic | fast_hot 0.8398 |
| Summer node time constant, 38 ns within 20% (`summer_tau`) | 30.4 ns or more, 45.6 ns or less | 44.231 ns | slow_cold | schematic | met on the schematic | tt 38.33178, slow_cold 44.23056, fast_hot 32.80561 |
| Replayed decisions that differ from the transistor bit where the transistor summer exceeds 5 mV, of about 220 such edges in 256 cycles (`agreement_decisions`) | 22 edges or less | 11 edges | tt | model and extracted | met on the schematic | tt 11.0 |

| Planted fault | Status | Result |
|---|---|---|
| sequencer_count_reset | pass | caught by spec:logic_reset: 2 outputs (at most 0) at tt |
| sequencer_valid_count | pass | caught by spec:logic_bench: 62 failures (at most 0) at tt |
| startup_kick_gate | pass | caught by spec:bias_startup: 99.9991 % (at most 2) at slow_cold |
| summer_x2_uncrossed | pass | caught by spec:model_sndr: -122.69 dB (at least 42) at fast_hot |
