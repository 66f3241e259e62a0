# Caber pixel datasheet

Caber is a colour-opponent temporal-contrast pixel for an event-based machine-vision sensor in
SKY130. Its two event channels, red/green and blue/green, raise an ON or OFF request when their
photocurrent ratio has moved by about 1.2x since the channel was last acknowledged, and stay
silent when only brightness moves. A test injector lets a wafer-sort tester check both channels
in the dark. The pixel is drawn (175.0 um x 94.4 um) and every pixel figure below comes from its
extracted netlist unless the table says otherwise.

## Block diagram

```
 PD_R ──[receptor P]──[follower P]──C_P──┐
                                          ├──[amplifier, C_F, reset]──[filter]──[ON/OFF]── REQ_ON_RG, REQ_OFF_RG
 PD_G ──[receptor N]──[follower N]──C_N──┘                                           ACK_RG ──┘
                           └────────C_N──┐
                                          ├──[amplifier, C_F, reset]──[filter]──[ON/OFF]── REQ_ON_BG, REQ_OFF_BG
 PD_B ──[receptor P]──[follower P]──C_P──┘                                           ACK_BG ──┘
 TEST, SEL_R, SEL_B, IBASE, ISTEP ──[injector]── into PD_R, PD_G, PD_B
```

Each photodiode node is held by a logarithmic photoreceptor: red and blue by P-type receptors,
green by an N-type receptor, so that a common change of light moves the receptor outputs in
opposite directions. Source followers buffer the receptors. In each channel one P follower and
the green N follower drive 24-unit MIM capacitor arrays onto the floating input of a cascoded
differencing amplifier with a 2-unit feedback capacitor: a common change of light cancels, and a
change of ratio is amplified about twelve times. A slow first-order filter follows the
amplifier, so that a brightness step under coloured light, whose colour paths settle at
different speeds, reaches the comparators only as a small, slow bump. Two comparators, replicas
of the amplifier's input and load, turn a rise of the filter's output into ON and a fall into
OFF. The acknowledge closes a complementary reset switch across the amplifier and ties the
filter's output to the amplifier's. The document Brightness under colour gives the design and
its budget.

## Ports

| Port | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| PD_R, PD_G, PD_B | analog | photodiode nodes; the red and blue junctions push current in, the green junction pulls it out |
| VB_PRP, VB_CASP | bias | P receptor load and cascode gate lines |
| VB_PRN, VB_CASN | bias | N receptor load and cascode gate lines |
| VB_SFP, VB_SFN | bias | follower current-source gate lines |
| VB_DIFF, VB_CASD | bias | amplifier load and cascode gate lines |
| VB_ON, VB_OFF | bias | comparator load gate lines, which set the thresholds |
| VB_FILT | bias | filter tail gate line, which sets the filter's time constant and the mode |
| ACK_RG, ACK_BG | input | acknowledge; high resets the channel's amplifier and filter; at least 10 us |
| REQ_ON_RG, REQ_OFF_RG, REQ_ON_BG, REQ_OFF_BG | output | requests, high until acknowledged |
| TEST, SEL_R, SEL_B | input | test mode, and which junction receives the step current |
| IBASE, ISTEP | current input | wafer-sort base and step currents |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | 0 C to 70 C |
| Photocurrent per junction | 20 pA to 200 nA |
| Bias lines | gate lines from the array's bias generator; on the benches, 16 replicas of each pixel device, each replica carrying that device's current: 120 nA (VB_PRP, VB_CASP), 60 nA (VB_PRN, VB_CASN), 5 nA (VB_SFP), 10 nA (VB_SFN), 30 nA (VB_DIFF), 10.7 nA (VB_ON), 78 nA (VB_OFF), 600 nA (VB_CASD) and 100 pA (VB_FILT, 10 pA in the dim mode) |
| Acknowledge | at least 10 us high; the bench readout answers 1 us after a request |
| Wafer sort | TEST high, IBASE 1 nA, ISTEP 0.5 nA, dark |
| Area | 175.0 um x 94.4 um, 16,525 um² |

The corners of every run are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). Rows named
`*_ss_cold_1v98` and `*_ff_hot_1v62` take the supply to the other end at those corners.

## Modes

The filter line's current alone sets the mode; no port changes. Every row of the sign-off runs
in the default mode but the 125 pA colour bench and the rows named `*_dim`, which run in the dim
mode. Both modes keep the 10 us acknowledge. The time constants are the model's fit to the
extracted pixel in the sign-off run (the model bench), the latencies that run's step_20p,
step_20p_dim and step_1n rows.

| Mode | VB_FILT, per unit | Filter time constant | fire_20p latency, worst, tt / ss_cold / ff_hot | fire_1n latency, worst, tt / ss_cold / ff_hot | Use |
|---|---|---|---|---|---|
| default | 100 pA | 34 to 38 us | 0.35 / 0.47 / 0.23 ms | 0.060 / 0.065 / 0.061 ms | every total from 3 nA up, and all the specification's rows |
| dim | 10 pA | about ten times the default | 0.91 / 0.49 / 0.72 ms | not run in this mode | coloured light below 1 nA in all, where the receptors settle in up to 1 ms |

## Results

Every row of the sign-off configuration `signoff/caber.toml` (the specification's limits and the
project's own rows), with its limit and its worst figure at each corner. The source column says
what was simulated: *extracted* is the drawn pixel after Magic's capacitance-only extraction,
*schematic* is a block's transistor netlist loaded with the drawn pixel's front-end wiring, and
the model row compares the Verilog-A model with the extracted pixel. A blank cell is a corner at
which the row is not judged; rows that simulate no corner (the sequencer, its flow and the
coupling read from the extraction) show under tt. `make datasheet RUN="..."` writes the table from the last sign-off
run's values; the run is named in the table's first line.

<!-- rows: begin -->
<!-- Generated by scripts/datasheet_table.py from signoff/caber.toml and the values of: .ci/run on a clean clone of 9c6c843 with an empty HOME, 14.3 minutes on 8 cores. -->

| Row | What it holds | Limit | tt | ss_cold | ff_hot | Conditions | Source |
|---|---|---|---|---|---|---|---|
| function_tt_cycles | 70 Hz R/G swing, cycles lacking an R/G ON or an R/G OFF, typical corner | ≤ 0 cycles | 0 |  |  |  | extracted |
| function_tt_excess | 70 Hz R/G swing, R/G events less B/G events, typical corner | ≥ 1 events | 37 |  |  |  | extracted |
| function_cycles | 70 Hz R/G swing, cycles lacking an R/G ON or an R/G OFF | ≤ 0 cycles | 0 | 0 | 0 |  | extracted |
| function_excess | 70 Hz R/G swing, R/G events less B/G events | ≥ 1 events | 37 | 41 | 39 |  | extracted |
| fire_1n | 1 nA, 1.5x step in either ratio, up and down: latency of each request | ≤ 1 ms | 0.05966 | 0.06457 | 0.06107 |  | extracted |
| quiet_1n | 1 nA, 1.05x step in either ratio, up and down: requests within 20 ms | ≤ 0 events | 0 | 0 | 0 |  | extracted |
| fire_20p | 20 pA, 1.5x ratio step: latency of each request | ≤ 20 ms | 0.3506 | 0.4733 | 0.2345 |  | extracted |
| steady_20p | 20 pA, steady light: requests within 20 ms | ≤ 0 events | 0 | 0 | 0 |  | extracted |
| fire_200n | 200 nA, 1.5x ratio step: latency of each request | ≤ 20 ms | 0.05581 | 0.05662 | 0.06012 |  | extracted |
| steady_200n | 200 nA, steady light: requests within 20 ms | ≤ 0 events | 0 | 0 | 0 |  | extracted |
| common_2x | 1 nA, 2x step of all three currents, up and down: requests | ≤ 0 events | 0 | 0 | 0 |  | extracted |
| threshold_sigma_rg | R/G ON threshold in ln(ratio), sigma over mean | ≤ 0.25 | 0.1176 |  |  | temp=0/27/70; sigma/mean of 24 samples | extracted |
| threshold_sigma_bg | B/G ON threshold in ln(ratio), sigma over mean | ≤ 0.25 | 0.08596 |  |  | temp=0/27/70; sigma/mean of 24 samples | extracted |
| injector_leak | TEST low: injector current into each photodiode node | ≤ 2 pA |  |  | 0.2178 |  | schematic |
| supply | supply current less photocurrent and bench bias, 1 nA, steady | ≤ 3 uA | 0.5193 |  |  |  | extracted |
| receptor_stability | log photoreceptor loop phase margin, N and P types, 20 pA to 200 nA | ≥ 45 deg | 62.12 | 63.73 | 60.91 |  | schematic |
| amplifier_stability | differencing amplifier loop phase margin, reset released | ≥ 45 deg | 117.6 | 119 | 116.6 |  | schematic |
| model_agreement | Verilog-A firing ratio against the pixel, relative error in ln(ratio) | ≤ 0.2 | 0.0157 | 0.01364 | 0.04131 |  | model against extracted |
| wafer_sort | sequencer PASS in ngspice with the transistor pixel, TEST high, dark | ≥ 1 | 1 | 1 | 1 |  | extracted, sequencer RTL in Icarus |
| sequencer_bench | self-checking sequencer bench around a behavioural pixel | ≤ 0 failures | 0 |  |  |  | RTL (Icarus) |
| sequencer_reset | Icarus reset test: outputs unknown after reset | ≤ 0 outputs | 0 |  |  |  | RTL (Icarus) |
| sequencer_route | stock OpenROAD flow on sky130hd: routing DRC and antenna violations | ≤ 0 violations | 0 |  |  |  | routed gates (OpenROAD) |
| sequencer_slack | setup and hold slack at the slow and fast corners, 5 % derate | ≥ 0 ns | 0.1181 |  |  |  | routed gates (OpenROAD) |
| common_10x (stretch) | 1 nA, 10x step of all three currents, up and down: requests | ≤ 0 events | 0 | 0 | 0 |  | extracted |
| latency_20p (stretch) | 20 pA, 1.5x ratio step: latency of each request | ≤ 5 ms | 0.3506 | 0.4733 | 0.2345 |  | extracted |
| first_kind_1n | 1 nA, 1.5x steps of each junction: steps whose first request is not of the expected kind | ≤ 0 steps | 0 | 0 | 0 |  | extracted |
| first_kind_20p | 20 pA, 1.5x steps of each junction: steps whose first request is not of the expected kind | ≤ 0 steps | 0 | 0 | 0 |  | extracted |
| first_kind_200n | 200 nA, 1.5x steps of each junction: steps whose first request is not of the expected kind | ≤ 0 steps | 0 | 0 | 0 |  | extracted |
| test_mode_order | dark pixel, TEST rising after the operating point, ACK held 800 us, a 1 ms quiet window, then ISTEP into red and then blue: R/G ON, R/G OFF, B/G ON, B/G OFF in that order | ≥ 1 | 1 | 1 | 1 |  | extracted |
| noise_quiet_20p | 20 pA, steady light with shot and front-end noise currents at the photodiode nodes: requests within 20 ms | ≤ 0 events | 0 | 0 | 0 |  | extracted |
| receptor_noise | red and green front ends, noise at the follower outputs in log ratio, .noise estimate at 20 pA, 1 nA and 200 nA | ≤ 0.0217 | 0.01307 | 0.01288 | 0.01827 |  | schematic (.noise estimate) |
| digital_coupling | largest extracted capacitance from a digital net (ACK, ack_bar, REQ, comparator stages, TEST, SEL, injector logic) to a PD net, receptor output or summing node | ≤ 0.03 fF | 0.02497 |  |  |  | extracted (capacitance) |
| fire_1n_ss_cold_1v98 | 1 nA, 1.5x step in either ratio, up and down: latency of each request | ≤ 1 ms |  | 0.06268 |  | vdd=1.98 | extracted |
| fire_1n_ff_hot_1v62 | 1 nA, 1.5x step in either ratio, up and down: latency of each request | ≤ 1 ms |  |  | 0.0652 | vdd=1.62 | extracted |
| first_kind_1n_ss_cold_1v98 | 1 nA, 1.5x steps of each junction: steps whose first request is not of the expected kind | ≤ 0 steps |  | 0 |  | vdd=1.98 | extracted |
| first_kind_1n_ff_hot_1v62 | 1 nA, 1.5x steps of each junction: steps whose first request is not of the expected kind | ≤ 0 steps |  |  | 0 | vdd=1.62 | extracted |
| receptor_stability_ss_cold_1v98 | log photoreceptor loop phase margin, N and P types, 20 pA to 200 nA | ≥ 45 deg |  | 63.29 |  | vdd=1.98 | schematic |
| receptor_stability_ff_hot_1v62 | log photoreceptor loop phase margin, N and P types, 20 pA to 200 nA | ≥ 45 deg |  |  | 61.18 | vdd=1.62 | schematic |
| amplifier_stability_ss_cold_1v98 | differencing amplifier loop phase margin, reset released | ≥ 45 deg |  | 119 |  | vdd=1.98 | schematic |
| amplifier_stability_ff_hot_1v62 | differencing amplifier loop phase margin, reset released | ≥ 45 deg |  |  | 116.3 | vdd=1.62 | schematic |
| receptor_noise_ss_cold_1v98 | red and green front ends, noise at the follower outputs in log ratio, .noise estimate at 20 pA, 1 nA and 200 nA | ≤ 0.0217 |  | 0.01285 |  | vdd=1.98 | schematic (.noise estimate) |
| receptor_noise_ff_hot_1v62 | red and green front ends, noise at the follower outputs in log ratio, .noise estimate at 20 pA, 1 nA and 200 nA | ≤ 0.0217 |  |  | 0.01831 | vdd=1.62 | schematic (.noise estimate) |
| channel_residual | channel with the pixel's followers, 1.5x ratio steps ON and OFF: comparators' input after the readout's reset, against a long reset's, over the nearer threshold | ≤ 0.1 | 0.02256 | 0.06142 | 0.01934 |  | schematic |
| channel_release_drift | channel on the pixel's followers: release step plus 20 ms of drift, over the threshold it moves toward | ≤ 30 % | 8.373 | 2.994 | 16.63 |  | schematic |
| channel_gain | differencing amplifier open-loop gain at the reset point, comparators on its output | ≥ 250 | 4161 | 3549 | 5154 |  | schematic |
| filter_stability | channel filter, a transconductor in unity feedback on its capacitor: loop phase margin | ≥ 45 deg | 80.52 | 79.98 | 81.22 |  | schematic |
| frontend_common | front ends at 1 nA, 2x common step up and down: largest difference of the two follower outputs in log ratio, half the near-side threshold of 0.13 | ≤ 0.065 ln | 0.0256 | 0.03203 | 0.02039 |  | schematic |
| readout_delay | bench readout: request to ACK at vdd/2 | 0.9 to 1.1 us | 1 | 1 | 1 |  | bench readout (XSPICE) |
| readout_width | bench readout: ACK width at vdd/2, which the channel's residual row assumes | ≥ 9.9 us | 10 | 10 | 10 |  | bench readout (XSPICE) |
| threshold_sigma_off_rg | R/G OFF threshold in ln(ratio), from a forced reset on a falling ramp at 1 nA, sigma over mean | ≤ 0.25 | 0.1013 |  |  | temp=0/27/70; sigma/mean of 24 samples | extracted |
| threshold_sigma_off_bg | B/G OFF threshold in ln(ratio), from a forced reset on a falling ramp at 1 nA, sigma over mean | ≤ 0.25 | 0.07687 |  |  | temp=0/27/70; sigma/mean of 24 samples | extracted |
| threshold_light_least | ON and OFF thresholds of both channels at 20 pA, 1 nA and 200 nA, least: above ln 1.05 | ≥ 0.0488 ln | 0.1611 | 0.1584 | 0.1409 |  | extracted |
| threshold_light_greatest | ON and OFF thresholds of both channels at 20 pA, 1 nA and 200 nA, greatest: below ln 1.5 | ≤ 0.405 ln | 0.1906 | 0.197 | 0.2429 |  | extracted |
| test_settle | dark pixel, TEST rising with ACK answering requests: time to the last request or the last follower move over 0.5 mV, at most half the 800 us hold that test mode uses | ≤ 400 us | 202.8 | 245.6 | 184.5 |  | extracted |
| quiet_1n_mismatch | 1 nA, 1.05x step of each junction up and back, 2 ms each: requests, every sample | ≤ 0 events | 0 |  |  | worst of 8 mismatch samples | extracted |
| steady_20p_mismatch | 20 pA, 20 ms of steady light after the release: requests, every sample | ≤ 0 events | 0 |  |  | worst of 8 mismatch samples | extracted |
| common_2x_mismatch | 1 nA, 2x step of all three currents up and back, 2 ms each: requests, every sample | ≤ 0 events | 0 |  |  | worst of 8 mismatch samples | extracted |
| release_drift_20p | 20 pA, steady: largest move of the comparators' input from its reset level over the 20 ms after release (release step and drift), over the nearer trip level, worse channel | ≤ 0.3 | 0.175 | 0.1608 | 0.1875 |  | extracted |
| quiet_1n_margin (stretch) | 1 nA, 1.05x steps: largest move of the comparators' input from its reset level over the nearer trip level, worse channel | ≤ 0.5 | 0.3029 | 0.2969 | 0.3706 |  | extracted |
| common_2x_margin (stretch) | 1 nA, 2x common step: largest move of the comparators' input from its reset level over the nearer trip level, worse channel | ≤ 0.5 | 0.1748 | 0.1607 | 0.1869 |  | extracted |
| colour_2x_3n | 3 nA in all, under the 625, 525 and 460 nm splits: 2x step of all three currents up and back, requests | ≤ 0 events | 0 | 0 | 0 |  | extracted |
| colour_10x_3n | 3 nA in all, under the 625, 525 and 460 nm splits: 10x step of all three currents up and back, requests | ≤ 0 events | 0 | 0 | 0 |  | extracted |
| colour_3n_mismatch | 3 nA in all, under each split: 2x and 10x steps of all three currents up and back, requests, every sample | ≤ 0 events | 0 |  |  | worst of 8 mismatch samples | extracted |
| colour_2x_140n | 140 nA in all, under the 625, 525 and 460 nm splits: 2x step of all three currents up and back, requests | ≤ 0 events | 0 | 0 | 0 |  | extracted |
| colour_2x_125p (stretch) | 125 pA in all (every junction at least 20 pA), under each split: 2x step of all three currents up and back, requests, dim mode | ≤ 0 events | 0 | 0 | 0 |  | extracted |
| fire_20p_dim | dim mode, 20 pA, 1.5x ratio step: latency of each request | ≤ 20 ms | 0.907 | 0.4922 | 0.724 |  | extracted |
| steady_20p_dim | dim mode, 20 pA, steady light: requests within 20 ms | ≤ 0 events | 0 | 0 | 0 |  | extracted |
| channel_residual_dim | dim mode, channel with the pixel's followers, 1.5x ratio steps ON and OFF: comparators' input after the readout's reset, against a long reset's, over the nearer threshold | ≤ 0.1 | 0.02416 | 0.01854 | 0.03085 |  | schematic |
| threshold_light_spread (stretch) | each of the four thresholds at 20 pA, 1 nA and 200 nA: greatest over least, worst kind | ≤ 1.3 | 1.153 | 1.188 | 1.455 |  | extracted |
<!-- rows: end -->

The drawn configuration `signoff/caber_drawn.toml` judges the layout on its own: no DRC
violation (the kit's KLayout deck and Magic's full rules), an LVS match of 329 devices and 27
ports, and fire_1n on the extraction (0.060, 0.065 and 0.061 ms at tt, ss_cold and ff_hot), in
the same run. It ends SIGNOFF OPEN: its one goal, caber_pixel.area_um2 at most 6,000 um², is
missed at 16,525 um² and stands in the pending list.

### Brightness under colour

The colour benches hold the light in each of the specification's colour splits (625, 525 and
460 nm) in turn, reached by a slow colour change and a forced reset, and step all three currents
together by 2x, and at 3 nA also by 10x, up and back. The pixel must stay silent. For each step
and split the table gives the requests within the step's window and the margin share: the
largest move of the comparators' input from the level that the split's reset left, over the
nearer of the channel's two trip levels, which the same run measures on ramps from forced
resets, worse channel. A share of 1 is a trip. The 2x window starts at the release, so its share
holds the release step. The 125 pA bench, a stretch row, runs in the dim mode. The mismatch lines
give the 3 nA bench's seeded samples at tt: the requests of every sample and the largest share
over the samples. `make datasheet RUN="..."` writes the table from the run folders of the last
sign-off run; the run is named in the table's first line.

<!-- brightness: begin -->
<!-- Generated by scripts/brightness_table.py from the run folders of: .ci/run on a clean clone of 9c6c843 with an empty HOME, 14.3 minutes on 8 cores. -->

Simulated on the extracted pixel.

| Light in all | Step | Split | Requests, tt | ss_cold | ff_hot | Margin share, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| 125 pA (stretch) | 2x | 625 nm | 0 | 0 | 0 | 0.438 | 0.470 | 0.651 |
| 125 pA (stretch) | 2x | 525 nm | 0 | 0 | 0 | 0.274 | 0.289 | 0.350 |
| 125 pA (stretch) | 2x | 460 nm | 0 | 0 | 0 | 0.223 | 0.235 | 0.262 |
| 3 nA | 2x | 625 nm | 0 | 0 | 0 | 0.243 | 0.265 | 0.271 |
| 3 nA | 2x | 525 nm | 0 | 0 | 0 | 0.174 | 0.160 | 0.206 |
| 3 nA | 2x | 460 nm | 0 | 0 | 0 | 0.174 | 0.161 | 0.190 |
| 3 nA | 10x | 625 nm | 0 | 0 | 0 | 0.308 | 0.377 | 0.310 |
| 3 nA | 10x | 525 nm | 0 | 0 | 0 | 0.230 | 0.313 | 0.256 |
| 3 nA | 10x | 460 nm | 0 | 0 | 0 | 0.178 | 0.255 | 0.216 |
| 140 nA | 2x | 625 nm | 0 | 0 | 0 | 0.174 | 0.222 | 0.187 |
| 140 nA | 2x | 525 nm | 0 | 0 | 0 | 0.175 | 0.161 | 0.187 |
| 140 nA | 2x | 460 nm | 0 | 0 | 0 | 0.174 | 0.160 | 0.206 |
| 3 nA, 8 mismatch samples at tt | 2x | 625 nm | 0 in every sample |  |  | 0.315, largest (sample 4) |  |  |
| 3 nA, 8 mismatch samples at tt | 2x | 525 nm | 0 in every sample |  |  | 0.205, largest (sample 4) |  |  |
| 3 nA, 8 mismatch samples at tt | 2x | 460 nm | 0 in every sample |  |  | 0.199, largest (sample 5) |  |  |
| 3 nA, 8 mismatch samples at tt | 10x | 625 nm | 0 in every sample |  |  | 0.391, largest (sample 4) |  |  |
| 3 nA, 8 mismatch samples at tt | 10x | 525 nm | 0 in every sample |  |  | 0.272, largest (sample 2) |  |  |
| 3 nA, 8 mismatch samples at tt | 10x | 460 nm | 0 in every sample |  |  | 0.257, largest (sample 8) |  |  |
<!-- brightness: end -->

## Main curves

Threshold against light, from the threshold_light bench (ramps of both ratios at 20 pA, 1 nA and
200 nA, each from a forced reset), extracted pixel, every corner:

![Threshold against light](plots/threshold_light.png)

Threshold distribution under mismatch, from the threshold bench (24 seeded samples at each of
0, 27 and 70 C at tt), extracted pixel:

![Threshold distribution](plots/threshold_distribution.png)

Latency of every request of the step benches (1.5x steps of each junction, up and down) against
light, extracted pixel, every corner:

![Latency against light](plots/latency.png)

Requests per cycle against the frequency of the specification's swing (red and green at 1 nA,
±40 %, out of phase), from the model fitted at tt, with the extracted pixel at 70 Hz, 5 kHz and
50 kHz (the Records document, requests against swing frequency):

![Requests per cycle against frequency](plots/events_frequency.png)

Colour sweeps through the 625, 525 and 460 nm splits at 20 pA, 1 nA and 200 nA, model, and
common brightness steps of 2x and 10x under each split, model with the extracted pixel's points
(the Records document, colour sweeps and brightness steps):

![Colour sweeps](plots/colour_sweep.png)

![Brightness steps under the colour splits](plots/brightness_steps.png)

Margin share of the colour benches' common steps against the split, a line for each corner, with
the 3 nA bench's mismatch samples at tt, from the same sign-off run as the brightness-under-colour
table (its title names the run and what was simulated):

![Margin share of common steps under the colour splits](plots/brightness_colour.png)

Wafer sort at tt: the sequencer in Icarus through d_cosim, on the extracted pixel in the dark:

![Wafer sort](plots/wafer_sort.png)

Layout:

![Layout](plots/layout.png)

## Model

model/caber_pixel.va is a continuous-time Verilog-A model of the pixel with the same 27 ports,
for OpenVAF. It holds the receptors' log law, with a slope that rises toward strong inversion at
high light, their dark current and light-dependent pole, the followers' gains, the weighted
capacitive sum, the amplifier's finite gain, the reset as a conductance driven by ACK with the
amplifier's step at reset release, the filter as a pole with an offset that slews at fitted
rising and falling rates and follows the amplifier while ACK is high, and comparators with their
trip points and speed. The `model` bench fits it at each corner from block simulations of the
extracted pixel, never from its thresholds, runs it and the pixel on the same ramps, and prints
the largest relative error of the firing thresholds in log ratio (model_agreement, at most 0.2;
0.016, 0.014 and 0.041 at tt, ss_cold and ff_hot in the sign-off run). It has no supply
current, no bias lines (VB_FILT among them), no mismatch and no drift after release; its
parameters hold at the corner and bias they were fitted at, so it describes the default mode.

## Wafer sort

rtl/caber_sequencer.sv raises TEST with both ACK lines high for 800 us (Known limits, Start-up),
requires a 1 ms quiet window, then raises SEL_R for 3 ms, drops it for 3 ms, and does the same
with SEL_B. Each dwell accepts one to three requests of its kind (R/G ON, R/G OFF, B/G ON, B/G
OFF), each answered by a four-phase handshake whose ACK lasts at least one 10 us clock and until
the request falls, and ends on a 1 ms quiet window. PASS rises 13.8 ms after TEST. The
Wafer-sort sequencer document gives the timing, the faults that raise FAIL, and the OpenROAD
flow's results.

## Known limits

- **Common steps under coloured light.** Steps of all three currents of 2x and 10x at 3 nA in
  all and of 2x at 140 nA in all fire nothing under the 625, 525 and 460 nm splits, on the
  extracted pixel at every corner, with the largest move at most 0.38 of the nearer trip, and
  at most 0.39 over 8 mismatch samples at tt (the table above). At 125 pA in all the filter must
  run in the dim mode, where the 625 nm split leaves up to 0.65 of the trip at ff_hot. Steps
  brighter than 10x, 10x steps at 140 nA and above, and steps at 20 pA a junction in the
  default mode are covered by no row; the Records document shows 10x steps at 200 nA and 2x
  steps at 20 pA firing on the schematic and the model.
- **Threshold against light.** Each threshold stays within 1.15x of itself from 20 pA to 200 nA
  at tt and 1.19x at ss_cold, but at ff_hot the dark current lifts the 20 pA thresholds to 1.45x
  of the 200 nA ones (threshold_light_spread, a stretch row, missed).
- **Acknowledge.** ACK must last at least 10 us in either mode: after 2 us the followers are
  still recovering from the reset's closing and the channel keeps up to 0.43 of the nearer
  threshold.
- **Start-up.** When TEST rises in the dark (the injector's 1 nA a junction), the extracted
  pixel needs up to 246 us (ss_cold) before it is quiet, so the wafer-sort sequencer holds ACK
  for 800 us. After a power-up in light the receptors settle at a speed set by their
  photocurrent, so the pixel raises requests for longer, and for longer still in dimmer light.
  No row covers that case.
- **Steady light.** After each release, leakage at the floating summing node moves the
  comparators' input toward a trip (release_drift_20p in the table above: 0.19 of the nearer
  trip within 20 ms at ff_hot), so at ff_hot a channel in steady light fires with no change of
  light once the light has been steady for much longer than 20 ms. The specification's rows
  bound 20 ms only.
- **Supply ripple.** The red and blue paths follow VDD and the green path VSS, so a change of
  VDD reaches the amplifier as about 12.7 times itself. Before the filter, 5 mV of ripple at
  1 kHz on VDD fired every cycle at 1 nA on the extracted pixel and 2 mV fired nothing (design
  review entry 24). The pixel needs a quiet supply; its ripple tolerance has not been measured
  on the present circuit.
- **Area.** 16,525 um², 2.8 times the goal of 6,000 um²: devices of one type share ring sides,
  but each net has its own lane on each side of a row, in five tiers.
- **Noise.** ngspice's devices are silent in transient, so the noise rows are estimates from
  `.noise`, and noise_steady drives seeded noise currents sized from it.
- **Model.** The model agrees within 0.05 in log ratio at every corner, but it has no drift and
  no bias lines, so it describes the default mode only. Its dark current stands for the fall of
  the receptor slope at 20 pA more than for leakage.
