# DABIF results

Written by doc/results.tcl from the reports of `signoff run`, do not edit. Each row gives the worst figure
that the sign-off found over the corners and mismatch samples that the row is judged at, and where it fell.
A stretch row is printed and gates nothing. A pending row is listed with its reason in `signoff/pending`.
A source reads schematic when the sign-off judged the row on a netlist in which at least one block is not
extracted from a layout. The sign-off's notes name those blocks.

## dabif_core

Run of commit e2afe66, report of 2026-12-21 23:14 UTC, verdict PASS.

| Row | Limit | Figure | Where | Source | Status | Each corner or sample |
|---|---|---|---|---|---|---|
| Extracted OTA unity-gain frequency, 2 pF load (`ota_ugf`) | 40 MHz or more | 88.721 MHz | slow_cold | extracted | met | tt 110.5451, slow_cold 88.72145, fast_hot 141.4685 |
| Extracted OTA phase margin, 2 pF load (`ota_pm`) | 55 deg or more | 64.207 deg | fast_hot | extracted | met | tt 67.5954, slow_cold 70.6474, fast_hot 64.2068 |
| Extracted CMFB loop phase margin, 2 pF load (`ota_cmfb_pm`) | 50 deg or more | 82.481 deg | fast_hot | extracted | met | tt 85.34404, slow_cold 89.17154, fast_hot 82.48051 |

| Planted fault | Status | Result |
|---|---|---|
| layout_cascode_drain | pass | caught by lvs:dabif_ota_core: sg13_lv_nmos: 28 in the layout, 27 in the schematic (parallel ones as one) |

## dabif_supply

Run of commit e2afe66, report of 2026-12-21 23:15 UTC, verdict PASS.

| Row | Limit | Figure | Where | Source | Status | Each corner or sample |
|---|---|---|---|---|---|---|
| Mean rising threshold of the supply detector over 30 mismatch samples, en tied high (`supply_threshold_mean`) | 1020 mV or less | 952.29 mV | ss_hot_low, mean of 30 samples | schematic | met on the schematic | ss_hot_low, mean of 30 samples 952.29024, ff_hot_low, mean of 30 samples 802.7448 |
| Mismatch sigma of the supply detector's rising threshold over 30 samples (`supply_threshold_sigma`) | 15 mV or less | 8.1741 mV | ff_hot_low, sigma of 30 samples | schematic | met on the schematic | ss_hot_low, sigma of 30 samples 8.148153127300136, ff_hot_low, sigma of 30 samples 8.174070116048007 |
| Bias departure from its value at 1.08 V, from the detector's release up to 1.32 V, in every mismatch sample (`supply_bias_flat_sampled`) | 2.0 % or less | 0.35208 % | ff_hot_low sample 7 | schematic | met on the schematic | ss_hot_low sample 1 0.1035574, ss_hot_low sample 2 0.1218786, ss_hot_low sample 3 0.1287767, ss_hot_low sample 4 0.1517093, ss_hot_low sample 5 0.1120932, ss_hot_low sample 6 0.1181233, ss_hot_low sample 7 0.1761731, ss_hot_low sample 8 0.07630658, ss_hot_low sample 9 0.1214781, ss_hot_low sample 10 0.1662741, ss_hot_low sample 11 0.1370428, ss_hot_low sample 12 0.08663435, ss_hot_low sample 13 0.1320556, ss_hot_low sample 14 0.1488743, ss_hot_low sample 15 0.1199204, ss_hot_low sample 16 0.08984834, ss_hot_low sample 17 0.1696491, ss_hot_low sample 18 0.120082, ss_hot_low sample 19 0.1298101, ss_hot_low sample 20 0.1315687, ss_hot_low sample 21 0.1339907, ss_hot_low sample 22 0.1146634, ss_hot_low sample 23 0.1001408, ss_hot_low sample 24 0.07968183, ss_hot_low sample 25 0.1219799, ss_hot_low sample 26 0.08063578, ss_hot_low sample 27 0.1544706, ss_hot_low sample 28 0.1107932, ss_hot_low sample 29 0.1024949, ss_hot_low sample 30 0.1311508, ff_hot_low sample 1 0.2322007, ff_hot_low sample 2 0.2442256, ff_hot_low sample 3 0.2706573, ff_hot_low sample 4 0.29394, ff_hot_low sample 5 0.2489723, ff_hot_low sample 6 0.2435871, ff_hot_low sample 7 0.352078, ff_hot_low sample 8 0.1791089, ff_hot_low sample 9 0.2619964, ff_hot_low sample 10 0.3175805, ff_hot_low sample 11 0.2929816, ff_hot_low sample 12 0.2123671, ff_hot_low sample 13 0.2886482, ff_hot_low sample 14 0.311631, ff_hot_low sample 15 0.2670026, ff_hot_low sample 16 0.2178462, ff_hot_low sample 17 0.3463093, ff_hot_low sample 18 0.2557045, ff_hot_low sample 19 0.2789967, ff_hot_low sample 20 0.2913776, ff_hot_low sample 21 0.2823376, ff_hot_low sample 22 0.2650735, ff_hot_low sample 23 0.2323034, ff_hot_low sample 24 0.2069239, ff_hot_low sample 25 0.292134, ff_hot_low sample 26 0.2052999, ff_hot_low sample 27 0.3113388, ff_hot_low sample 28 0.2763338, ff_hot_low sample 29 0.2468473, ff_hot_low sample 30 0.3001661 |

No planted fault is listed in this configuration.

## dabif

Run of commit e2afe66, report of 2026-12-21 23:37 UTC, verdict OPEN.

| Row | Limit | Figure | Where | Source | Status | Each corner or sample |
|---|---|---|---|---|---|---|
| Loop stable: peak differential virtual-ground error of either OTA, -6 dBFS, 256 cycles (`loop_stable`) | 50 mV or less | 5.8003 mV | fast_hot | schematic | met on the schematic | tt 5.357753, slow_cold 5.242316, fast_hot 5.80034 |
| First integrator peak differential swing, -6 dBFS, 256 cycles (`loop_int1_swing`) | 0.5 V or less | 0.32383 V | fast_hot | schematic | met on the schematic | tt 0.3002944, slow_cold 0.2889106, fast_hot 0.3238309 |
| Second integrator peak differential swing, -6 dBFS, 256 cycles (`loop_int2_swing`) | 0.5 V or less | 0.25621 V | slow_cold | schematic | met on the schematic | tt 0.2080722, slow_cold 0.2562077, fast_hot 0.2520754 |
| In-band tone in the bitstream against the -6 dBFS input, 256 cycles (`loop_tone`) | 1.0 dB or less | 0.493 dB | slow_cold | schematic | met on the schematic | tt 0.346, slow_cold 0.493, fast_hot 0.398 |
| In-band tone against the -6 dBFS input, 8 mismatch samples at typical (`loop_tone_mismatch`) | 1.0 dB or less | 0.517 dB | tt sample 6 | schematic | met on the schematic | tt sample 1 0.497, tt sample 2 0.329, tt sample 3 0.355, tt sample 4 0.316, tt sample 5 0.246, tt sample 6 0.517, tt sample 7 0.343, tt sample 8 0.369 |
| Enable to data-valid (`wake_time`) | 3.0 us or less | 2.2546 us | slow_cold | schematic | met on the schematic | tt 2.12939, slow_cold 2.25459, fast_hot 2.1293 |
| Bias error against its final value when data-valid rises (`wake_bias`) | 2.0 % or less | 0.2828 % | fast_hot | schematic | met on the schematic | tt 0.28149344057, slow_cold 0.16414810833, fast_hot 0.28279553383 |
| Bias error against its operating point 2 us after a 10 us supply ramp with enable high (`bias_startup`) | 2.0 % or less | 2.2965e-07 % | slow_cold | schematic | met on the schematic | tt 1.25503e-08, slow_cold 2.29649e-07, fast_hot 4.48187e-09 |
| OTA unity-gain frequency, 2 pF load (`ota_ugf`) | 40 MHz or more | 88.721 MHz | slow_cold | schematic | met on the schematic | tt 110.5451, slow_cold 88.72145, fast_hot 141.4685 |
| OTA phase margin, 2 pF load (`ota_pm`) | 55 deg or more | 64.207 deg | fast_hot | schematic | met on the schematic | tt 67.5954, slow_cold 70.6474, fast_hot 64.2068 |
| CMFB loop phase margin, 2 pF load (`ota_cmfb_pm`) | 50 deg or more | 82.481 deg | fast_hot | schematic | met on the schematic | tt 85.34404, slow_cold 89.17154, fast_hot 82.48051 |
| Resonator notch against fs/8, trim set at 27 C and held (`notch`) | 3.0 % or less | 1.265 % | fast_hot | schematic | met on the schematic | tt 0.591, slow_cold 1.129, fast_hot 1.265 |
| Resonator notch against fs/8, trim set at 27 C, 8 mismatch samples (`notch_mismatch`) | 3.0 % or less | 0.661 % | tt sample 2 | schematic | met on the schematic | tt sample 1 0.569, tt sample 2 0.661, tt sample 3 0.523, tt sample 4 0.583, tt sample 5 0.615, tt sample 6 0.558, tt sample 7 0.546, tt sample 8 0.643 |
| Active power with the loop running (`active_power`) | 1.2 mW or less | 0.66123 mW | tt | schematic | met on the schematic | tt 0.6612342 |
| Model peak in-band SNDR over 100 kHz with the corner's block parameters (`model_sndr`) | 42 dB or more | 43.36 dB | fast_hot | model | met on the schematic | tt 44.35, slow_cold 43.97, fast_hot 43.36 |
| Model against transistors, first-integrator peak swing over the same 256-cycle run (`model_agreement`) | 10 % or less | 0.56 % | tt | model and extracted | met on the schematic | tt 0.56 |
| Self-checking sequencer bench around the model (`logic_bench`) | 0 failures or less | 0 failures | Icarus, no corner | logic in Icarus | met | 0.0 |
| Unknown outputs after reset in Icarus (`logic_reset`) | 0 outputs or less | 0 outputs | Icarus, no corner | logic in Icarus | met | 0.0 |
| Worst setup slack, slow and fast, 5% derate (`flow_setup`) | 0 ns or more | 9.378 ns | committed netlist at the slow corner, from bias_ready to _59_/RESET_B (max delay) | routed and committed logic | met | 9.378 |
| Worst hold slack, slow and fast, 5% derate (`flow_hold`) | 0 ns or more | 0.078 ns | committed netlist at the fast corner, from _59_/Q to clock_enable (output) | routed and committed logic | met | 0.078 |
| Detailed-route violations (`flow_violations`) | 0 violations or less | 0 violations | routed layout | routed logic | met | 0.0 |
| Power-down supply current (`powerdown_current`) | 2.0 uA or less | 1.8279 uA | fast_hot | schematic | met on the schematic (stretch) | fast_hot 1.8279 |
| Model peak SNDR loss with excess delay 10% above or below nominal (`model_eld_loss`) | 3.0 dB or less | 0.9 dB | tt | model | met on the schematic (stretch) | tt 0.9, slow_cold 0.77, fast_hot 0.66 |
| Model cycles with an integrator at its output limit, -6 dBFS, excess delay 10% above or below nominal (`model_eld_stable`) | 0 cycles or less | 0 cycles | tt | model | met on the schematic (stretch) | tt 0.0, slow_cold 0.0, fast_hot 0.0 |
| CMFB loop phase margin of either OTA inside the loaded resonator, smallest trim code (`cmfb_loaded_pm`) | 45 deg or more | 83.496 deg | fast_hot | schematic | met on the schematic | tt 86.37711, slow_cold 91.11346, fast_hot 83.49609 |
| Model peak in-band SNDR with the notch moved half a trim step in the direction of its drift from 27 C, for a part between two codes (`model_sndr_between_codes`) | 42 dB or more | 41.41 dB | fast_hot | model | missed on the schematic | tt 43.15, slow_cold 41.96, fast_hot 41.41 |
| Comparator clock to output less the largest hold of the retiming flip-flop (sg13g2_dfrbp_1, D against the rising CLK) in the kit's Liberty of that process (`retime_margin`) | 0.1 ns or more | 0.8398 ns | fast_hot | schematic | met on the schematic | fast_hot 0.8398 |
| Largest departure of the bias output current from its value at the corner's supply, from the detector's release up to 1.32 V, en tied high (`supply_bias_flat`) | 2.0 % or less | 0.34936 % | fast_hot | schematic | met on the schematic | tt 0.189661, slow_cold 0.1673745, fast_hot 0.3493556 |
| Supply detector hysteresis, so that a droop of the supply under about 20 mV does not drop ready and reset the loop (`supply_hysteresis`) | 20 mV or more | 24.625 mV | slow_cold | schematic | met on the schematic | tt 32.967, slow_cold 24.6246, fast_hot 41.1642 |
| Summer node time constant, 38 ns within 20% (`summer_tau`) | 30.4 ns or more, 45.6 ns or less | 44.231 ns | slow_cold | schematic | met on the schematic | tt 38.33178, slow_cold 44.23056, fast_hot 32.80561 |
| Replayed decisions that differ from the transistor bit where the transistor summer exceeds 5 mV, of about 220 such edges in 256 cycles (`agreement_decisions`) | 22 edges or less | 5 edges | tt | model and extracted | met on the schematic | tt 5.0 |

| Planted fault | Status | Result |
|---|---|---|
| sequencer_valid_count | pass | caught by spec:logic_bench: 62 failures (at most 0) at tt |
| sequencer_count_reset | pass | caught by spec:logic_reset: 2 outputs (at most 0) at tt |
| startup_kick_gate | pass | caught by spec:bias_startup: 952.451 % (at most 2) at slow_cold |
| summer_x2_uncrossed | pass | caught by spec:model_sndr: -122.7 dB (at least 42) at fast_hot |
