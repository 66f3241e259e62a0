# Corner crossings

The three sign-off corners put slow transistors with a cold die and the low supply, and fast
transistors with a hot die and the high supply. The specification's ranges allow other
combinations, so each block's shortest bench was run once at six crossings, outside CI, before
the corners were counted as closed. The block benches (loop, frontend, noise, channel, leak)
simulate the transistor schematic of their block, loaded with the drawn pixel's front-end wiring
from its extraction (`benches/wire_loads.inc`). The whole-pixel benches (step_1n and
noise_steady) simulate the extracted pixel, capacitance only.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | 0 C | high |
| ff_hot_1v62 | ff | 1.62 V | 70 C | low |
| ff_hot_passives_high | ff | 1.98 V | 70 C | high |
| ss_cold_passives_low | ss | 1.62 V | 0 C | low |
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |

The benches are the front end's three (loop for the receptor and amplifier phase margins,
frontend for levels, gains, headroom and the common-step residual, noise for the `.noise`
estimate in log ratio), channel, leak for the injector, step_1n for the whole pixel, and
noise_steady, the 20 pA steady-light bench with seeded noise currents. Each bench ran once,
with seed 1 and one thread, in its own folder under build/crossings. The figures are the
benches' own, and the request counts come from the event script with the post lines of the
sign-off configuration. The command was

```
make crossings JOBS=7
```

which extracts the pixel, writes the wire loads, and runs `python3 scripts/crossings.py --jobs 7
--extracted build/extracted/caber_pixel.spice`. The script writes the kit's combined-model header
for each crossing in the form the sign-off command writes for its own corners, inlines the
bench's include files, adds every block's netlist with the extraction in place of the pixel's
schematic, and reads the extraction's nets by their flat names. The sign-off command reaches two
of the crossings as a corner with another supply, and CI holds rows there (below). The other
four need a process or a passive corner that no configured corner has, so only this record
covers them.

## Results

Every row held at every crossing, and no block stopped working. The tables give each row's
figure at each crossing, as the worst of the bench's values for the row (the least phase margin
over 20 pA to 200 nA, the largest latency over all steps). The full list of figures follows at
the end.

### ss_cold_1v98: ss, 1.98 V, 0 C, res high, cap high

| Bench | Figure | Value | Row and limit | Met |
|---|---|---|---|---|
| loop | receptor_pm_deg | 65.45 | receptor_stability: min 45 | yes |
| loop | amplifier_pm_deg | 114.2 | amplifier_stability: min 45 | yes |
| frontend | common_residual_ln | 0.01565 | frontend_common: max 0.065 | yes |
| noise | ln_rms | 0.01381 | receptor_noise: max 0.0217 | yes |
| channel | residual_share | 0.02481 | channel_residual: max 0.1 | yes |
| channel | offset_share_pct | 11.88 | channel_release_drift: max 30 | yes |
| channel | gain_open | 4258 | channel_gain: min 250 | yes |
| leak | leak_pa | 0.2421 | injector_leak: max 2 (row set at ff_hot) | yes |
| step_1n | wrong_first | 0 | first_kind_1n: max 0 | yes |
| step_1n | latency_ms | 0.01363 | fire_1n: max 1 | yes |
| noise_steady | events | 0 | noise_quiet_20p: max 0 | yes |

### ff_hot_1v62: ff, 1.62 V, 70 C, res low, cap low

| Bench | Figure | Value | Row and limit | Met |
|---|---|---|---|---|
| loop | receptor_pm_deg | 65.26 | receptor_stability: min 45 | yes |
| loop | amplifier_pm_deg | 114.4 | amplifier_stability: min 45 | yes |
| frontend | common_residual_ln | 0.02241 | frontend_common: max 0.065 | yes |
| noise | ln_rms | 0.01968 | receptor_noise: max 0.0217 | yes |
| channel | residual_share | 0.003977 | channel_residual: max 0.1 | yes |
| channel | offset_share_pct | 26.4 | channel_release_drift: max 30 | yes |
| channel | gain_open | 4495 | channel_gain: min 250 | yes |
| leak | leak_pa | 0.07247 | injector_leak: max 2 (row set at ff_hot) | yes |
| step_1n | wrong_first | 0 | first_kind_1n: max 0 | yes |
| step_1n | latency_ms | 0.01094 | fire_1n: max 1 | yes |
| noise_steady | events | 0 | noise_quiet_20p: max 0 | yes |

### ff_hot_passives_high: ff, 1.98 V, 70 C, res high, cap high

| Bench | Figure | Value | Row and limit | Met |
|---|---|---|---|---|
| loop | receptor_pm_deg | 69.34 | receptor_stability: min 45 | yes |
| loop | amplifier_pm_deg | 110.9 | amplifier_stability: min 45 | yes |
| frontend | common_residual_ln | 0.01653 | frontend_common: max 0.065 | yes |
| noise | ln_rms | 0.01656 | receptor_noise: max 0.0217 | yes |
| channel | residual_share | 0.01617 | channel_residual: max 0.1 | yes |
| channel | offset_share_pct | 15.72 | channel_release_drift: max 30 | yes |
| channel | gain_open | 5154 | channel_gain: min 250 | yes |
| leak | leak_pa | 0.2178 | injector_leak: max 2 (row set at ff_hot) | yes |
| step_1n | wrong_first | 0 | first_kind_1n: max 0 | yes |
| step_1n | latency_ms | 0.01402 | fire_1n: max 1 | yes |
| noise_steady | events | 0 | noise_quiet_20p: max 0 | yes |

### ss_cold_passives_low: ss, 1.62 V, 0 C, res low, cap low

| Bench | Figure | Value | Row and limit | Met |
|---|---|---|---|---|
| loop | receptor_pm_deg | 61.59 | receptor_stability: min 45 | yes |
| loop | amplifier_pm_deg | 116.6 | amplifier_stability: min 45 | yes |
| frontend | common_residual_ln | 0.01728 | frontend_common: max 0.065 | yes |
| noise | ln_rms | 0.01643 | receptor_noise: max 0.0217 | yes |
| channel | residual_share | 0.01238 | channel_residual: max 0.1 | yes |
| channel | offset_share_pct | 14.68 | channel_release_drift: max 30 | yes |
| channel | gain_open | 3549 | channel_gain: min 250 | yes |
| leak | leak_pa | 0.009855 | injector_leak: max 2 (row set at ff_hot) | yes |
| step_1n | wrong_first | 0 | first_kind_1n: max 0 | yes |
| step_1n | latency_ms | 0.01101 | fire_1n: max 1 | yes |
| noise_steady | events | 0 | noise_quiet_20p: max 0 | yes |

### sf: sf, 1.8 V, 27 C, res typical, cap typical

| Bench | Figure | Value | Row and limit | Met |
|---|---|---|---|---|
| loop | receptor_pm_deg | 63.38 | receptor_stability: min 45 | yes |
| loop | amplifier_pm_deg | 114.3 | amplifier_stability: min 45 | yes |
| frontend | common_residual_ln | 0.01142 | frontend_common: max 0.065 | yes |
| noise | ln_rms | 0.01414 | receptor_noise: max 0.0217 | yes |
| channel | residual_share | 0.03582 | channel_residual: max 0.1 | yes |
| channel | offset_share_pct | 16.47 | channel_release_drift: max 30 | yes |
| channel | gain_open | 4005 | channel_gain: min 250 | yes |
| leak | leak_pa | 0.04434 | injector_leak: max 2 (row set at ff_hot) | yes |
| step_1n | wrong_first | 0 | first_kind_1n: max 0 | yes |
| step_1n | latency_ms | 0.0122 | fire_1n: max 1 | yes |
| noise_steady | events | 0 | noise_quiet_20p: max 0 | yes |

### fs: fs, 1.8 V, 27 C, res typical, cap typical

| Bench | Figure | Value | Row and limit | Met |
|---|---|---|---|---|
| loop | receptor_pm_deg | 66.19 | receptor_stability: min 45 | yes |
| loop | amplifier_pm_deg | 115.1 | amplifier_stability: min 45 | yes |
| frontend | common_residual_ln | 0.01855 | frontend_common: max 0.065 | yes |
| noise | ln_rms | 0.01421 | receptor_noise: max 0.0217 | yes |
| channel | residual_share | 0.001851 | channel_residual: max 0.1 | yes |
| channel | offset_share_pct | 9.399 | channel_release_drift: max 30 | yes |
| channel | gain_open | 4309 | channel_gain: min 250 | yes |
| leak | leak_pa | 0.04434 | injector_leak: max 2 (row set at ff_hot) | yes |
| step_1n | wrong_first | 0 | first_kind_1n: max 0 | yes |
| step_1n | latency_ms | 0.01268 | fire_1n: max 1 | yes |
| noise_steady | events | 0 | noise_quiet_20p: max 0 | yes |

## Where the margins narrow

**Release step and drift at ff, 70 C, 1.62 V.** The amplifier's step at reset release grows to
9.7 mV, and with 7.4 mV of drift the offset reaches 26.4 % of the ON threshold, against the
30 % of the channel's row. The cause of the larger step at the low supply was not isolated. The
largest release step at any crossing is 10.2 mV (sf), with almost no drift there.

**Receptor margin with low capacitors.** At ss, 0 C, 1.62 V with low passives the least receptor
phase margin is 61.6 degrees, the least of all corners and crossings. The low capacitors make C_M
smaller, which lightens the receptor's compensation. It keeps 16 degrees over the row.

**Noise at ff, 70 C, 1.62 V.** The front-end noise is 0.0197 in log ratio against 0.0217, as at
ff_hot. It follows the temperature and the dark current, which lowers the slope per e-fold of
photocurrent at 20 pA, and hardly the supply.

**Steady light with noise.** The largest move of an amplifier output from its released level
within 20 ms of noisy steady light at 20 pA is 29.7 mV (B/G, ff, 70 C, 1.62 V), including the
release step and the drift, against thresholds about 35 mV (OFF) and 58 mV (ON) from the reset
level. No crossing gave a request. This is one seeded sample at each crossing.

## Rows kept in CI

The two supply crossings of the extreme corners are kept as rows of the project's own through
`at = {vdd = ...}`: ss_cold at 1.98 V and ff_hot at 1.62 V. Each holds the receptor and
amplifier phase margins (loop), the front-end noise (noise), and the latency and first kind at
1 nA (step_1n). The steady-light noise bench is not a row there, because it would add about 100 s
of CPU at each. The crossings of passives against transistors and the sf and fs corners are not
reachable through a supply alone and stay outside CI, in this record.

## All figures

Printed by the crossing script from the same runs (least to greatest where a bench prints a
figure more than once, for example once for each light level).

| Bench | Figure | ss_cold_1v98 | ff_hot_1v62 | ff_hot_passives_high | ss_cold_passives_low | sf | fs |
|---|---|---|---|---|---|---|---|
| loop | receptor_unity_hz | 1.559e+06 to 2.864e+06 | 1.2e+06 to 2.381e+06 | 1.356e+06 to 2.246e+06 | 1.531e+06 to 2.88e+06 | 1.44e+06 to 2.633e+06 | 1.389e+06 to 2.704e+06 |
| loop | receptor_loop_deg | -114.6 to -91.98 | -114.7 to -89.91 | -110.7 to -90.43 | -118.4 to -91.46 | -116.6 to -91.17 | -113.8 to -91.24 |
| loop | receptor_pm_deg | 65.45 to 88.02 | 65.26 to 90.09 | 69.34 to 89.57 | 61.59 to 88.54 | 63.38 to 88.83 | 66.19 to 88.76 |
| loop | receptor_corner_hz | 4.931e+04 to 5.186e+04 | 5.649e+04 to 6.051e+04 | 3.995e+04 to 4.214e+04 | 6.958e+04 to 7.45e+04 | 5.408e+04 to 5.654e+04 | 5.345e+04 to 5.717e+04 |
| loop | tau_p_us | 3.227 | 2.817 | 3.984 | 2.287 | 2.943 | 2.978 |
| loop | tau_n_us | 3.069 | 2.63 | 3.777 | 2.136 | 2.815 | 2.784 |
| loop | tau_ratio | 1.052 | 1.071 | 1.055 | 1.071 | 1.045 | 1.07 |
| loop | vcas_p | 1.382 | 1.347 | 1.709 | 1.021 | 1.266 | 1.404 |
| loop | vcas_n | 0.5448 | 0.4333 | 0.433 | 0.545 | 0.4626 | 0.531 |
| loop | amp_unity | 3.252e+05 | 3.283e+05 | 3.438e+05 | 2.931e+05 | 3.308e+05 | 3.142e+05 |
| loop | amp_phase | -65.85 | -65.62 | -69.13 | -63.38 | -65.66 | -64.91 |
| loop | amplifier_pm_deg | 114.2 | 114.4 | 110.9 | 116.6 | 114.3 | 115.1 |
| loop | amplifier_unity_khz | 325.2 | 328.3 | 343.8 | 293.1 | 330.8 | 314.2 |
| loop | amplifier_loop_db | 44.31 | 44.65 | 45.98 | 42.57 | 43.72 | 44.35 |
| frontend | gain_p_mv | 24.28 to 43.26 | 21.88 to 44.41 | 21.88 to 44.16 | 24.19 to 43.09 | 26.38 to 44.24 | 26.68 to 44.37 |
| frontend | gain_n_mv | 24.11 to 39.52 | 22.48 to 42.55 | 22.47 to 42.65 | 24.11 to 39.34 | 26.22 to 40.42 | 26.26 to 40.6 |
| frontend | gain_ratio | 1.007 to 1.095 | 0.9733 to 1.044 | 0.9738 to 1.035 | 1.003 to 1.095 | 1.005 to 1.095 | 1.014 to 1.093 |
| frontend | follower_gain_p | 0.8305 to 0.8426 | 0.8051 to 0.8207 | 0.8111 to 0.8246 | 0.8274 to 0.8363 | 0.8219 to 0.833 | 0.8215 to 0.8346 |
| frontend | follower_gain_n | 0.8207 to 0.8379 | 0.8041 to 0.8254 | 0.8041 to 0.8257 | 0.8205 to 0.8359 | 0.8109 to 0.8306 | 0.8161 to 0.8343 |
| frontend | pd_r_v | 1.361 to 1.364 | 1.333 to 1.339 | 1.69 to 1.696 | 1.004 to 1.008 | 1.254 to 1.257 | 1.387 to 1.391 |
| frontend | pd_g_v | 0.5442 to 0.5445 | 0.4346 to 0.4349 | 0.4349 to 0.4352 | 0.5439 to 0.5442 | 0.4637 to 0.464 | 0.5319 to 0.5322 |
| frontend | receptor_r_v | 0.5393 to 0.865 | 0.8246 to 1.192 | 1.189 to 1.555 | 0.1748 to 0.5031 | 0.4785 to 0.8231 | 0.7715 to 1.118 |
| frontend | receptor_g_v | 0.9528 to 1.268 | 0.6765 to 1.042 | 0.6745 to 1.04 | 0.9548 to 1.271 | 0.7555 to 1.093 | 0.9107 to 1.247 |
| frontend | follower_r_v | 1.015 to 1.288 | 0.8985 to 1.197 | 1.254 to 1.553 | 0.6601 to 0.9333 | 0.9337 to 1.219 | 0.9137 to 1.201 |
| frontend | follower_g_v | 0.3905 to 0.6519 | 0.2559 to 0.554 | 0.2561 to 0.5539 | 0.3903 to 0.6522 | 0.292 to 0.5693 | 0.3689 to 0.6469 |
| frontend | p_cascode_vsd_mv | 521 | 161.9 | 160.1 | 521.1 | 447.5 | 290.4 |
| frontend | n_cascode_vds_mv | 409.1 | 244.9 | 243.2 | 410.8 | 294.2 | 380.9 |
| frontend | p_source_vsd_mv | 691.9 | 422.5 | 426.7 | 686.7 | 581.3 | 598.8 |
| frontend | n_sink_vds_mv | 390.5 | 255.9 | 256.1 | 390.3 | 292 | 368.9 |
| frontend | junction_r_ff | 42.04 | 43.08 | 43.03 | 42.07 | 44.91 | 38.65 |
| frontend | junction_g_ff | 44.07 | 34.53 | 34.53 | 44.07 | 30.81 | 47.44 |
| frontend | dark_r_pa | 0.0008349 | 5.358 | 5.359 | 0.0008321 | 0.01787 | 0.01773 |
| frontend | dark_g_pa | 0.003456 | 6.49 | 6.49 | 0.003456 | 0.08132 | 0.0814 |
| frontend | p_load_vds_mv | 539.3 | 824.6 | 1189 | 174.8 | 478.5 | 771.5 |
| frontend | n_load_vsd_mv | 711.9 | 578 | 940.3 | 349.4 | 706.8 | 552.7 |
| frontend | common_residual_ln | 0.01547 to 0.01565 | 0.01978 to 0.02241 | 0.01519 to 0.01653 | 0.01351 to 0.01728 | 0.008125 to 0.01142 | 0.01201 to 0.01855 |
| frontend | trimmed_residual_ln | 0.004475 to 0.005292 | 0.01908 to 0.02325 | 0.01306 to 0.02025 | 0.009893 to 0.01134 | 0.009103 to 0.009679 | 0.01362 to 0.01378 |
| noise | noise_r_uv | 124.7 to 209 | 164.8 to 280.9 | 144.7 to 233.5 | 140.6 to 251.2 | 141.7 to 239.6 | 141.4 to 237.2 |
| noise | noise_g_uv | 185.6 to 260.6 | 216.5 to 335.6 | 197.5 to 285.5 | 202 to 307 | 197.9 to 285.3 | 198.4 to 291.5 |
| noise | ln_rms | 0.005511 to 0.01381 | 0.006298 to 0.01968 | 0.005672 to 0.01656 | 0.006085 to 0.01643 | 0.00585 to 0.01414 | 0.005835 to 0.01421 |
| channel | reset_level | 1.05 | 0.8612 | 1.221 | 0.6902 | 0.8933 | 0.9865 |
| channel | released | 1.057 | 0.8708 | 1.226 | 0.6992 | 0.9035 | 0.9921 |
| channel | drifted | 1.057 | 0.8782 | 1.231 | 0.6988 | 0.9035 | 0.9923 |
| channel | release_step_mv | 6.931 | 9.679 | 4.943 | 9.011 | 10.18 | 5.537 |
| channel | drift_mv | 0.054 | 7.41 | 5.278 | -0.3927 | 0.0624 | 0.2807 |
| channel | leak_fa | -0.06069 | -5.57 | -5.932 | 0.2952 | -0.05769 | -0.2595 |
| channel | on_start | 1.416 | 0.7631 | 1.114 | 1.063 | 1.233 | 0.9707 |
| channel | on_level | 1.05 | 0.8612 | 1.221 | 0.6902 | 0.8932 | 0.9865 |
| channel | on_time | 0.02093 | 0.02096 | 0.02101 | 0.02091 | 0.02093 | 0.02097 |
| channel | on_trip | 1.412 | 0.7585 | 1.109 | 1.059 | 1.228 | 0.966 |
| channel | on_out | 1.109 | 0.9259 | 1.286 | 0.7489 | 0.9554 | 1.048 |
| channel | off_start | 1.392 | 0.7383 | 1.089 | 1.038 | 1.208 | 0.9457 |
| channel | off_level | 1.05 | 0.8612 | 1.221 | 0.6908 | 0.8933 | 0.9866 |
| channel | off_time | 0.02413 | 0.02422 | 0.02416 | 0.02416 | 0.02419 | 0.02414 |
| channel | off_trip | 1.395 | 0.7425 | 1.093 | 1.042 | 1.212 | 0.9494 |
| channel | off_out | 1.015 | 0.8202 | 1.18 | 0.6553 | 0.8556 | 0.9485 |
| channel | on_mv | 4.359 | 4.604 | 5.029 | 4.177 | 4.371 | 4.734 |
| channel | off_mv | 3.535 | 4.238 | 3.845 | 3.771 | 3.968 | 3.611 |
| channel | on_out_mv | 58.8 | 64.73 | 65.03 | 58.69 | 62.2 | 61.9 |
| channel | off_out_mv | 35.48 | 41.03 | 41.01 | 35.51 | 37.67 | 38.09 |
| channel | offset_share_pct | 11.88 | 26.4 | 15.72 | 14.68 | 16.47 | 9.399 |
| channel | on_step_level | 1.05 | 0.8611 | 1.221 | 0.6902 | 0.8916 | 0.9865 |
| channel | off_step_level | 1.05 | 0.8612 | 1.221 | 0.6902 | 0.8932 | 0.9865 |
| channel | on_crossed | 0.027 | 0.027 | 0.027 | 0.027 | 0.027 | 0.027 |
| channel | off_crossed | 0.0275 | 0.0275 | 0.0275 | 0.0275 | 0.0275 | 0.0275 |
| channel | on_edge | 0.027 | 0.027 | 0.02701 | 0.027 | 0.027 | 0.027 |
| channel | off_edge | 0.0275 | 0.0275 | 0.0275 | 0.0275 | 0.0275 | 0.0275 |
| channel | delay_on_us | 2.67 | 2.07 | 3.19 | 2.17 | 2.72 | 2.04 |
| channel | delay_off_us | 0.68 | 0.5 | 0.47 | 0.5 | 0.61 | 0.68 |
| channel | on_rested | 1.057 | 0.8708 | 1.226 | 0.6992 | 0.9014 | 0.992 |
| channel | off_rested | 1.057 | 0.8708 | 1.226 | 0.6992 | 0.9034 | 0.992 |
| channel | on_rearm_level | 1.056 | 0.871 | 1.225 | 0.6987 | 0.9027 | 0.992 |
| channel | off_rearm_level | 1.057 | 0.8709 | 1.226 | 0.6992 | 0.9044 | 0.9921 |
| channel | residual_on_mv | -0.88 | 0.1632 | -0.663 | -0.4396 | 1.349 | -0.0398 |
| channel | residual_off_mv | 0.228 | 0.0322 | 0.375 | 0.0336 | 0.9929 | 0.0705 |
| channel | residual_share | 0.02481 | 0.003977 | 0.01617 | 0.01238 | 0.03582 | 0.001851 |
| channel | idd_na | 89.93 | 94.51 | 97.53 | 88.95 | 91.35 | 93.41 |
| channel | gain_open | 4258 | 4495 | 5154 | 3549 | 4005 | 4309 |
| leak | idd_off_pa | 9.415 | 9.436 | 15.73 | 0.9027 | 3.847 | 2.765 |
| leak | leak_r_pa | 0.2421 | 0.0723 | 0.2178 | 0.009855 | 0.04434 | 0.04434 |
| leak | leak_pa | 0.001697 to 0.2421 | 0.0723 to 0.07247 | 0.07283 to 0.2178 | 0.001337 to 0.009855 | 0.002146 to 0.04434 | 0.002146 to 0.04434 |
| leak | leak_g_pa | 0.001697 | 0.07247 | 0.07283 | 0.001337 | 0.002146 | 0.002146 |
| leak | leak_b_pa | 0.2421 | 0.0723 | 0.2178 | 0.009855 | 0.04434 | 0.04434 |
| leak | cout_r_ff | 0.2684 | 0.2444 | 0.2444 | 0.2684 | 0.2777 | 0.2346 |
| leak | cout_g_ff | 0.3672 | 0.3086 | 0.3086 | 0.3672 | 0.285 | 0.3887 |
| leak | cout_b_ff | 0.2684 | 0.2444 | 0.2444 | 0.2684 | 0.2777 | 0.2346 |
| leak | inj_r_na | 0.9901 | 0.9951 | 0.9954 | 0.9896 | 0.9917 | 0.9956 |
| leak | inj_g_na | 1.016 | 1.028 | 1.028 | 1.016 | 1.027 | 1.018 |
| leak | inj_b_na | 0.9901 | 0.9951 | 0.9954 | 0.9896 | 0.9917 | 0.9956 |
| leak | idd_on_na | 3.486 | 3.496 | 3.5 | 3.479 | 3.486 | 3.493 |
| leak | inj_r_step_na | 1.486 | 1.493 | 1.493 | 1.485 | 1.488 | 1.494 |
| leak | inj_b_step_na | 1.486 | 1.493 | 1.493 | 1.485 | 1.488 | 1.494 |
| step_1n | latency_ms | 0.006 to 0.01363 | 0.005467 to 0.01094 | 0.006081 to 0.01402 | 0.005142 to 0.01101 | 0.005746 to 0.0122 | 0.005576 to 0.01268 |
| step_1n | wrong_first | 0 | 0 | 0 | 0 | 0 | 0 |
| noise_steady | band_hz | 1050 to 1089 | 1560 to 1632 | 1112 to 1144 | 1476 to 1553 | 1125 to 1179 | 1113 to 1184 |
| noise_steady | front_output_uv | 167.9 to 228.5 | 245.4 to 303.6 | 202.8 to 259.2 | 203.8 to 268 | 194.6 to 245.8 | 190.8 to 254.2 |
| noise_steady | shot_fa_per_root_hz | 2.532 | 2.532 | 2.532 | 2.532 | 2.532 | 2.532 |
| noise_steady | front_fa_per_root_hz | 3.423 to 4.612 | 4.562 to 5.378 | 4.451 to 5.483 | 3.52 to 4.53 | 3.535 to 4.386 | 3.434 to 4.515 |
| noise_steady | band_step | 0.005251 to 0.005444 | 0.007798 to 0.008161 | 0.005559 to 0.005718 | 0.007379 to 0.007766 | 0.005626 to 0.005893 | 0.005564 to 0.005922 |
| noise_steady | sigma_r_pa | 1.347 | 1.651 | 1.62 | 1.372 | 1.376 | 1.35 |
| noise_steady | sigma_g_pa | 1.664 | 1.88 | 1.91 | 1.641 | 1.601 | 1.637 |
| noise_steady | sigma_b_pa | 1.346 | 1.65 | 1.619 | 1.371 | 1.375 | 1.349 |
| noise_steady | rg_released | 1.055 | 0.8663 | 1.222 | 0.6978 | 0.9014 | 0.9886 |
| noise_steady | bg_released | 1.054 | 0.8644 | 1.221 | 0.6961 | 0.9001 | 0.9872 |
| noise_steady | swing_rg_mv | 18.16 | 27.82 | 23.47 | 20.81 | 19.96 | 20.35 |
| noise_steady | swing_bg_mv | 21.07 | 29.73 | 26.34 | 22.89 | 22.84 | 23.38 |
| noise_steady | drawn_rms_r | 1.002 | 1.002 | 1.002 | 1.002 | 1.002 | 1.002 |
| noise_steady | events | 0 | 0 | 0 | 0 | 0 | 0 |
