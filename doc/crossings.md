# Corner crossings

The three sign-off corners put slow transistors with a cold die and the low supply, and fast
transistors with a hot die and the high supply. The specification's ranges allow other
combinations, so we ran each block's shortest bench once at six crossings, outside CI, before
counting the corners as closed. Every figure here comes from the transistor schematic with
junction areas and estimated wire loads. Nothing here is extracted from a layout.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | 0 C | high |
| ff_hot_1v62 | ff | 1.62 V | 70 C | low |
| ff_hot_passives_high | ff | 1.98 V | 70 C | high |
| ss_cold_passives_low | ss | 1.62 V | 0 C | low |
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |

The benches are the front end's three (loop for the receptor and amplifier phase margins,
frontend for levels, gains and headroom, noise for the `.noise` estimate in log ratio), channel,
leak for the injector, and step_1n for the whole pixel. We added noise_steady, the 20 pA
steady-light bench with seeded noise currents. Each bench ran once, with seed 1 and one
thread, in its own folder under build/crossings. The figures are the benches' own, and the
request counts come from the event script with the post lines of the sign-off configuration.

The command was

```
make crossings
```

which runs `python3 scripts/crossings.py --jobs 2`. The script writes the kit's combined-model
header for each crossing, in the form the sign-off command writes for its own corners, inlines
the bench's include files, and adds every cell of the pixel. The sign-off command reaches two of
the crossings as a corner with another supply. There we also ran

```
signoff sim -j 2 signoff/caber.toml step_1n loop noise noise_steady --corner ss_cold --at vdd=1.98
signoff sim -j 2 signoff/caber.toml step_1n loop noise noise_steady --corner ff_hot --at vdd=1.62
```

and every figure of those benches agreed with the script's to the last printed digit. The four
other crossings need a process or a passive corner that no configured corner has, so only the
script reaches them.

## Results

Every row held at every crossing, and no block stopped working. The tables below give each
row's figure and a few figures that the plan budgets or that show where a margin narrows. The
value is the worst of the bench's values for the row (the least phase margin over 20 pA to
200 nA, the largest latency over all steps). A figure with no row is printed for comparison.
The release step plus 20 ms of drift is held to 30 % of the nearer threshold by the plan's
budget, not yet by a row. The full list of figures follows at the end.

### Slow and cold at the high supply: ss, 1.98 V, 0 C, passives high

| Bench | Figure | Value | Row or limit | Met |
|---|---|---|---|---|
| loop | receptor_pm_deg | 63.55 | receptor_stability: at least 45° | yes |
| loop | amplifier_pm_deg | 114.2 | amplifier_stability: at least 45° | yes |
| frontend | common_residual_ln | 0.0156 |  |  |
| noise | ln_rms | 0.01455 | receptor_noise: at most 0.0217 | yes |
| channel | release_step_mv | 6.773 |  |  |
| channel | drift_mv | 0.054 |  |  |
| channel | offset_share_pct | 11.56 | plan budget: at most 30 % | yes |
| leak | leak_pa | 0.2421 | injector_leak: at most 2 pA (row at ff_hot) | yes |
| step_1n | latency_ms | 0.01165 | fire_1n: at most 1 ms | yes |
| step_1n | wrong_first | 0 | first_kind_1n: 0 | yes |
| noise_steady | sigma_r_pa | 1.351 |  |  |
| noise_steady | sigma_g_pa | 1.667 |  |  |
| noise_steady | swing_rg_mv | 18.28 |  |  |
| noise_steady | swing_bg_mv | 20 |  |  |
| noise_steady | events | 0 | noise_quiet_20p: 0 | yes |

### Fast and hot at the low supply: ff, 1.62 V, 70 C, passives low

| Bench | Figure | Value | Row or limit | Met |
|---|---|---|---|---|
| loop | receptor_pm_deg | 63.46 | receptor_stability: at least 45° | yes |
| loop | amplifier_pm_deg | 114.4 | amplifier_stability: at least 45° | yes |
| frontend | common_residual_ln | 0.02363 |  |  |
| noise | ln_rms | 0.02137 | receptor_noise: at most 0.0217 | yes |
| channel | release_step_mv | 9.155 |  |  |
| channel | drift_mv | 7.41 |  |  |
| channel | offset_share_pct | 25.7 | plan budget: at most 30 % | yes |
| leak | leak_pa | 0.07247 | injector_leak: at most 2 pA (row at ff_hot) | yes |
| step_1n | latency_ms | 0.007234 | fire_1n: at most 1 ms | yes |
| step_1n | wrong_first | 0 | first_kind_1n: 0 | yes |
| noise_steady | sigma_r_pa | 1.674 |  |  |
| noise_steady | sigma_g_pa | 1.896 |  |  |
| noise_steady | swing_rg_mv | 23.65 |  |  |
| noise_steady | swing_bg_mv | 25.06 |  |  |
| noise_steady | events | 0 | noise_quiet_20p: 0 | yes |

### Fast and hot with high passives: ff, 1.98 V, 70 C, res and cap high

| Bench | Figure | Value | Row or limit | Met |
|---|---|---|---|---|
| loop | receptor_pm_deg | 69.12 | receptor_stability: at least 45° | yes |
| loop | amplifier_pm_deg | 110.9 | amplifier_stability: at least 45° | yes |
| frontend | common_residual_ln | 0.01693 |  |  |
| noise | ln_rms | 0.01746 | receptor_noise: at most 0.0217 | yes |
| channel | release_step_mv | 4.592 |  |  |
| channel | drift_mv | 5.277 |  |  |
| channel | offset_share_pct | 15.21 | plan budget: at most 30 % | yes |
| leak | leak_pa | 0.2178 | injector_leak: at most 2 pA (row at ff_hot) | yes |
| step_1n | latency_ms | 0.0106 | fire_1n: at most 1 ms | yes |
| step_1n | wrong_first | 0 | first_kind_1n: 0 | yes |
| noise_steady | sigma_r_pa | 1.627 |  |  |
| noise_steady | sigma_g_pa | 1.915 |  |  |
| noise_steady | swing_rg_mv | 17.87 |  |  |
| noise_steady | swing_bg_mv | 18.6 |  |  |
| noise_steady | events | 0 | noise_quiet_20p: 0 | yes |

### Slow and cold with low passives: ss, 1.62 V, 0 C, res and cap low

| Bench | Figure | Value | Row or limit | Met |
|---|---|---|---|---|
| loop | receptor_pm_deg | 59.9 | receptor_stability: at least 45° | yes |
| loop | amplifier_pm_deg | 116.6 | amplifier_stability: at least 45° | yes |
| frontend | common_residual_ln | 0.01833 |  |  |
| noise | ln_rms | 0.01782 | receptor_noise: at most 0.0217 | yes |
| channel | release_step_mv | 9.007 |  |  |
| channel | drift_mv | -0.3912 |  |  |
| channel | offset_share_pct | 14.72 | plan budget: at most 30 % | yes |
| leak | leak_pa | 0.009855 | injector_leak: at most 2 pA (row at ff_hot) | yes |
| step_1n | latency_ms | 0.0065 | fire_1n: at most 1 ms | yes |
| step_1n | wrong_first | 0 | first_kind_1n: 0 | yes |
| noise_steady | sigma_r_pa | 1.389 |  |  |
| noise_steady | sigma_g_pa | 1.655 |  |  |
| noise_steady | swing_rg_mv | 24.22 |  |  |
| noise_steady | swing_bg_mv | 26.56 |  |  |
| noise_steady | events | 0 | noise_quiet_20p: 0 | yes |

### Slow N, fast P: sf, 1.8 V, 27 C, res and cap typical

| Bench | Figure | Value | Row or limit | Met |
|---|---|---|---|---|
| loop | receptor_pm_deg | 62.08 | receptor_stability: at least 45° | yes |
| loop | amplifier_pm_deg | 114.3 | amplifier_stability: at least 45° | yes |
| frontend | common_residual_ln | 0.01231 |  |  |
| noise | ln_rms | 0.01508 | receptor_noise: at most 0.0217 | yes |
| channel | release_step_mv | 10.08 |  |  |
| channel | drift_mv | 0.0623 |  |  |
| channel | offset_share_pct | 16.39 | plan budget: at most 30 % | yes |
| leak | leak_pa | 0.04434 | injector_leak: at most 2 pA (row at ff_hot) | yes |
| step_1n | latency_ms | 0.008595 | fire_1n: at most 1 ms | yes |
| step_1n | wrong_first | 0 | first_kind_1n: 0 | yes |
| noise_steady | sigma_r_pa | 1.386 |  |  |
| noise_steady | sigma_g_pa | 1.608 |  |  |
| noise_steady | swing_rg_mv | 20.93 |  |  |
| noise_steady | swing_bg_mv | 22.9 |  |  |
| noise_steady | events | 0 | noise_quiet_20p: 0 | yes |

### Fast N, slow P: fs, 1.8 V, 27 C, res and cap typical

| Bench | Figure | Value | Row or limit | Met |
|---|---|---|---|---|
| loop | receptor_pm_deg | 65.57 | receptor_stability: at least 45° | yes |
| loop | amplifier_pm_deg | 115.1 | amplifier_stability: at least 45° | yes |
| frontend | common_residual_ln | 0.01936 |  |  |
| noise | ln_rms | 0.01516 | receptor_noise: at most 0.0217 | yes |
| channel | release_step_mv | 5.183 |  |  |
| channel | drift_mv | 0.2804 |  |  |
| channel | offset_share_pct | 8.8 | plan budget: at most 30 % | yes |
| leak | leak_pa | 0.04434 | injector_leak: at most 2 pA (row at ff_hot) | yes |
| step_1n | latency_ms | 0.009146 | fire_1n: at most 1 ms | yes |
| step_1n | wrong_first | 0 | first_kind_1n: 0 | yes |
| noise_steady | sigma_r_pa | 1.358 |  |  |
| noise_steady | sigma_g_pa | 1.647 |  |  |
| noise_steady | swing_rg_mv | 21.14 |  |  |
| noise_steady | swing_bg_mv | 23.13 |  |  |
| noise_steady | events | 0 | noise_quiet_20p: 0 | yes |


## Where the margins narrow

The sign-off corners give these reference figures (same benches, `signoff sim` at tt, ss_cold
and ff_hot): least receptor margin 63.2° (ff_hot), noise 0.0213 in log ratio (ff_hot), release
step plus drift 22.1 % of the threshold (ff_hot), worst latency at 1 nA 0.0091 ms (ss_cold).

**Noise at ff, 70 C, 1.62 V.** The front-end noise is 0.0214 in log ratio against 0.0217, as at
ff_hot (0.0213). It follows the temperature and the dark current, which lowers the slope per
e-fold of photocurrent at 20 pA, and hardly the supply. The same ff and 70 C with high
capacitors gives 0.0175, because larger MIM units in C_M narrow the receptor's band (1.2 kHz
at 20 pA against 1.8 kHz with low capacitors).
So ff_hot, with low capacitors, stays the worst case for this row.

**Release step and drift at ff, 70 C, 1.62 V.** The amplifier's step at reset release grows
from 6.5 mV at ff_hot to 9.2 mV, and with 7.4 mV of drift the offset reaches 25.7 % of the ON
threshold against the plan's 30 %. We did not isolate why the release step grows at the low
supply. The largest release step at any crossing is 10.1 mV (sf), with almost no drift there.

**Receptor margin with low capacitors.** At ss, 0 C, 1.62 V with low passives the least receptor
phase margin is 59.9°, below the least of the sign-off corners (63.2°). The low capacitors make
C_M smaller, which lightens the receptor's compensation. It keeps 15° over the row.

**Steady light with noise.** The noise currents at 20 pA range over 1.35 to 1.67 pA rms on red
and blue and 1.61 to 1.92 pA on green across the crossings (5 us draws). The largest move of
an amplifier output from its released level within 20 ms is 26.6 mV (B/G, ss, 0 C, low
passives), including the drift, against thresholds about 35 mV (OFF) and 58 mV (ON) from the
reset level at the crossings. No crossing gave a request. This is one seeded sample at each crossing.

## Rows kept in CI

The two supply crossings of the extreme corners are kept as rows of the project's own through
`at = {vdd = ...}`: ss_cold at 1.98 V and ff_hot at 1.62 V. Each holds the receptor and
amplifier phase margins (loop), the front-end noise (noise), and the latency and first kind at
1 nA (step_1n). On the schematic the three benches took 48 s at ss_cold and 1.98 V and 52 s at
ff_hot and 1.62 V, measured with `time` around `signoff sim -j 1 signoff/caber.toml step_1n loop
noise` at each. The steady-light noise bench at the same two crossings would add 72 to 95 s
each, which would take the total past 3 CPU minutes, so it is not a row there. Both sign-off
commands above show these rows met. The crossings of passives
against transistors and the sf and fs corners are not reachable through a supply alone and stay
outside CI, in this record.

## All figures

Printed by the crossing script from the same runs (least to greatest where a bench prints a
figure more than once, for example once for each light level).

| Bench | Figure | ss_cold_1v98 | ff_hot_1v62 | ff_hot_passives_high | ss_cold_passives_low | sf | fs |
|---|---|---|---|---|---|---|---|
| loop | receptor_unity_hz | 2.039e+06 to 3.814e+06 | 1.688e+06 to 3.247e+06 | 1.892e+06 to 2.981e+06 | 2.052e+06 to 3.871e+06 | 2.039e+06 to 3.518e+06 | 1.829e+06 to 3.651e+06 |
| loop | receptor_loop_deg | -116.5 to -92.59 | -116.5 to -90.76 | -110.9 to -91.36 | -120.1 to -92.63 | -117.9 to -92.23 | -114.4 to -92.37 |
| loop | receptor_pm_deg | 63.55 to 87.41 | 63.46 to 89.24 | 69.12 to 88.64 | 59.9 to 87.37 | 62.08 to 87.77 | 65.57 to 87.63 |
| loop | receptor_corner_hz | 5.428e+04 to 5.692e+04 | 6.485e+04 to 6.932e+04 | 4.399e+04 to 4.626e+04 | 7.985e+04 to 8.535e+04 | 6.064e+04 to 6.324e+04 | 5.994e+04 to 6.396e+04 |
| loop | tau_p_us | 2.932 | 2.454 | 3.618 | 1.993 | 2.625 | 2.655 |
| loop | tau_n_us | 2.796 | 2.296 | 3.441 | 1.865 | 2.517 | 2.488 |
| loop | tau_ratio | 1.049 | 1.069 | 1.052 | 1.069 | 1.043 | 1.067 |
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
| frontend | common_residual_ln | 0.01547 to 0.0156 | 0.02108 to 0.02363 | 0.01545 to 0.01693 | 0.01351 to 0.01833 | 0.008745 to 0.01231 | 0.01201 to 0.01936 |
| frontend | trimmed_residual_ln | 0.005084 to 0.006197 | 0.02037 to 0.02448 | 0.01341 to 0.02058 | 0.01163 to 0.01269 | 0.01012 to 0.01041 | 0.01427 to 0.0147 |
| noise | noise_r_uv | 135.6 to 220.4 | 186.6 to 306.3 | 157.4 to 246.7 | 159.2 to 273.4 | 156.9 to 256.4 | 156.5 to 253.5 |
| noise | noise_g_uv | 196.4 to 274.2 | 238.1 to 363.3 | 210 to 302.6 | 220.7 to 332.4 | 212.9 to 308.4 | 213.5 to 312.8 |
| noise | ln_rms | 0.005877 to 0.01455 | 0.006996 to 0.02137 | 0.006077 to 0.01746 | 0.006717 to 0.01782 | 0.006349 to 0.01508 | 0.006332 to 0.01516 |
| channel | reset_level | 1.05 | 0.8612 | 1.221 | 0.6902 | 0.8933 | 0.9865 |
| channel | released | 1.057 | 0.8703 | 1.226 | 0.6992 | 0.9034 | 0.9917 |
| channel | drifted | 1.057 | 0.8777 | 1.231 | 0.6988 | 0.9034 | 0.992 |
| channel | release_step_mv | 6.773 | 9.155 | 4.592 | 9.007 | 10.08 | 5.183 |
| channel | drift_mv | 0.054 | 7.41 | 5.277 | -0.3912 | 0.0623 | 0.2804 |
| channel | leak_fa | -0.06069 | -5.57 | -5.931 | 0.2941 | -0.0576 | -0.2592 |
| channel | on_start | 1.526 | 1.173 | 1.385 | 1.315 | 1.405 | 1.32 |
| channel | on_level | 1.05 | 0.8612 | 1.221 | 0.6902 | 0.8932 | 0.9865 |
| channel | on_time | 0.02093 | 0.02097 | 0.02101 | 0.02091 | 0.02093 | 0.02098 |
| channel | on_trip | 1.522 | 1.169 | 1.38 | 1.311 | 1.401 | 1.315 |
| channel | on_out | 1.109 | 0.9256 | 1.286 | 0.7487 | 0.9551 | 1.049 |
| channel | off_start | 1.501 | 1.149 | 1.36 | 1.29 | 1.381 | 1.295 |
| channel | off_level | 1.05 | 0.8612 | 1.221 | 0.6902 | 0.8933 | 0.9865 |
| channel | off_time | 0.02413 | 0.02421 | 0.02416 | 0.02415 | 0.02419 | 0.02412 |
| channel | off_trip | 1.505 | 1.153 | 1.364 | 1.294 | 1.385 | 1.298 |
| channel | off_out | 1.015 | 0.8203 | 1.18 | 0.6551 | 0.8557 | 0.9487 |
| channel | on_mv | 4.392 | 4.626 | 5.045 | 4.167 | 4.354 | 4.778 |
| channel | off_mv | 3.528 | 4.183 | 3.848 | 3.709 | 4.018 | 3.505 |
| channel | on_out_mv | 59.06 | 64.47 | 64.86 | 58.53 | 61.86 | 62.08 |
| channel | off_out_mv | 35.57 | 40.97 | 41.11 | 35.08 | 37.58 | 37.87 |
| channel | offset_share_pct | 11.56 | 25.7 | 15.21 | 14.72 | 16.39 | 8.8 |
| channel | on_step_level | 1.05 | 0.8612 | 1.221 | 0.6902 | 0.8933 | 0.9865 |
| channel | off_step_level | 1.05 | 0.8612 | 1.221 | 0.6902 | 0.8933 | 0.9865 |
| channel | on_crossed | 0.027 | 0.027 | 0.027 | 0.027 | 0.027 | 0.027 |
| channel | off_crossed | 0.0275 | 0.0275 | 0.0275 | 0.0275 | 0.0275 | 0.0275 |
| channel | on_edge | 0.027 | 0.027 | 0.027 | 0.027 | 0.027 | 0.027 |
| channel | off_edge | 0.0275 | 0.0275 | 0.0275 | 0.0275 | 0.0275 | 0.0275 |
| channel | delay_on_us | 2.3 | 1.97 | 2.61 | 2.21 | 2.33 | 2.61 |
| channel | delay_off_us | 0.59 | 0.46 | 0.53 | 0.51 | 0.44 | 0.62 |
| channel | on_rearm_level | 1.046 | 0.8619 | 1.215 | 0.692 | 0.8935 | 0.982 |
| channel | off_rearm_level | 1.066 | 0.8756 | 1.236 | 0.7033 | 0.91 | 0.9994 |
| channel | rearm_on_mv | -4.016 | 0.7011 | -6.236 | 1.798 | 0.2403 | -4.495 |
| channel | rearm_off_mv | 15.77 | 14.43 | 15.36 | 13.07 | 16.72 | 12.9 |
| channel | idd_na | 90.01 | 94.72 | 97.68 | 88.95 | 91.4 | 93.57 |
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
| step_1n | latency_ms | 0.002943 to 0.01165 | 0.002819 to 0.007234 | 0.002677 to 0.0106 | 0.002894 to 0.0065 | 0.002997 to 0.008595 | 0.002827 to 0.009146 |
| step_1n | wrong_first | 0 | 0 | 0 | 0 | 0 | 0 |
| noise_steady | band_hz | 1160 to 1198 | 1800 to 1876 | 1229 to 1258 | 1703 to 1785 | 1268 to 1322 | 1254 to 1329 |
| noise_steady | front_output_uv | 177.6 to 240.5 | 269 to 329.3 | 214.7 to 273.1 | 223.4 to 290.9 | 209.3 to 262 | 204.8 to 271.7 |
| noise_steady | shot_fa_per_root_hz | 2.532 | 2.532 | 2.532 | 2.532 | 2.532 | 2.532 |
| noise_steady | front_fa_per_root_hz | 3.443 to 4.625 | 4.649 to 5.434 | 4.479 to 5.502 | 3.588 to 4.582 | 3.579 to 4.41 | 3.469 to 4.552 |
| noise_steady | band_step | 0.0058 to 0.005991 | 0.009001 to 0.009382 | 0.006146 to 0.006289 | 0.008516 to 0.008924 | 0.006338 to 0.006611 | 0.006268 to 0.006643 |
| noise_steady | sigma_r_pa | 1.351 | 1.674 | 1.627 | 1.389 | 1.386 | 1.358 |
| noise_steady | sigma_g_pa | 1.667 | 1.896 | 1.915 | 1.655 | 1.608 | 1.647 |
| noise_steady | sigma_b_pa | 1.351 | 1.674 | 1.627 | 1.389 | 1.386 | 1.358 |
| noise_steady | rg_released | 1.058 | 0.8702 | 1.225 | 0.7024 | 0.9052 | 0.9917 |
| noise_steady | bg_released | 1.059 | 0.8721 | 1.226 | 0.7041 | 0.9066 | 0.993 |
| noise_steady | swing_rg_mv | 18.28 | 23.65 | 17.87 | 24.22 | 20.93 | 21.14 |
| noise_steady | swing_bg_mv | 20 | 25.06 | 18.6 | 26.56 | 22.9 | 23.13 |
| noise_steady | drawn_rms_r | 1.008 | 1.007 | 1.008 | 1.008 | 1.007 | 1.008 |
| noise_steady | events | 0 | 0 | 0 | 0 | 0 | 0 |
