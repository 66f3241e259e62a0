# Caber

Caber is a colour-opponent temporal-contrast pixel for an event-based machine-vision sensor in
SKY130. It has two event channels, red/green and blue/green. A channel raises REQ_ON or REQ_OFF
when its photocurrent ratio has moved by about 1.2x since the channel was last acknowledged, and
stays silent when only brightness moves. It runs from 1.62 V to 1.98 V and from 0 C to 70 C and
draws about 0.5 uA.

Each photodiode node is held by a logarithmic photoreceptor: red and blue by P-type receptors
whose output falls by n·U_T per e-fold of light, green by an N-type receptor whose output rises
by the same amount. Source followers buffer the receptors. In each channel one P follower and the
green N follower drive 24-unit MIM capacitors onto the floating input of a cascoded differencing
amplifier with a 2-unit feedback capacitor, so a common change of light cancels and a change of
ratio is amplified about twelve times. Two comparators, replicas of the amplifier's input and
load with their own load bias, turn a rise of the amplifier output into ON and a fall into OFF.
The readout's acknowledge, at least 10 us long, closes a complementary reset switch across the amplifier. A test
injector mirrors bench currents into the three nodes for wafer sort in the dark.

```
 PD_R ──[receptor P]──[follower P]──C_P──┐
                                          ├──[amplifier, C_F, reset]──[ON/OFF]── REQ_ON_RG, REQ_OFF_RG
 PD_G ──[receptor N]──[follower N]──C_N──┘                                  ACK_RG ──┘
                           └────────C_N──┐
                                          ├──[amplifier, C_F, reset]──[ON/OFF]── REQ_ON_BG, REQ_OFF_BG
 PD_B ──[receptor P]──[follower P]──C_P──┘                                  ACK_BG ──┘
 TEST, SEL_R, SEL_B, IBASE, ISTEP ──[injector]── into PD_R, PD_G, PD_B
```

## Results

Every figure below comes from the transistor schematic with junction areas and estimated wire
loads, run with `signoff sim signoff/caber.toml BENCH --corner CORNER` (the benches and corners
that `signoff run signoff/caber.toml` runs in CI). Corners are tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C). Nothing here is extracted from a layout yet, and the
model does not exist yet.

| Row | Bench figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt_cycles, function_cycles | swing.missed_cycles | 0 | 0 | 0 | 0 |
| function_tt_excess, function_excess | swing.rg_minus_bg | ≥ 1 | 55 | 48 | 60 |
| fire_1n | step_1n.latency_ms, worst | ≤ 1 ms | 0.0088 | 0.0091 | 0.0077 |
| quiet_1n | small_1n.events | 0 | 0 | 0 | 0 |
| fire_20p | step_20p.latency_ms, worst | ≤ 20 ms | 0.12 | 0.19 | 0.16 |
| steady_20p | step_20p.steady_events | 0 | 0 | 0 | 0 |
| fire_200n | step_200n.latency_ms, worst | ≤ 20 ms | 0.0041 | 0.0046 | 0.0037 |
| steady_200n | step_200n.steady_events | 0 | 0 | 0 | 0 |
| common_2x | common_1n.events_2x | 0 | 0 | 0 | 0 |
| common_10x (stretch) | common_1n.events_10x | 0 | 0 | 0 | 0 |
| latency_20p (stretch) | step_20p.latency_ms, worst | ≤ 5 ms | 0.12 | 0.19 | 0.16 |
| receptor_stability | loop.receptor_pm_deg, least | ≥ 45° | 63.7 | 65.6 | 63.2 |
| amplifier_stability | loop.amplifier_pm_deg | ≥ 45° | 114.8 | 114.1 | 114.4 |
| supply | supply.idd_ua | ≤ 3 uA (tt) | 0.51 | 0.50 | 0.54 |
| injector_leak | leak.leak_pa, worst | ≤ 2 pA (ff_hot) | 0.044 | 0.0099 | 0.22 |
| threshold_sigma_rg | threshold.on_rg_ln, sigma/mean | ≤ 0.25 | 0.081 to 0.096 over 0, 27, 70 C, 24 samples each | | |
| threshold_sigma_bg | threshold.on_bg_ln, sigma/mean | ≤ 0.25 | 0.086 to 0.104 over 0, 27, 70 C, 24 samples each | | |

The project adds rows of its own: each step's first request is of the expected kind
(`wrong_first` is 0 on step_1n, step_20p and step_200n at every corner), the test-mode bench
sees R/G ON, R/G OFF, B/G ON, B/G OFF in that order at every corner, and the front end's noise
(`noise.ln_rms`, a `.noise` estimate, since ngspice's transient is silent) is at most 0.0213 in
log ratio at ff_hot against 0.0217. The noise_steady bench gives 20 ms of steady light at 20 pA
with seeded noise currents at the three photodiode nodes, sized at each corner from `.noise` as
the photocurrent's shot noise plus the front end's own noise referred to the node. The currents
are 1.37, 1.36 and 1.67 pA rms on red and blue and 1.63, 1.67 and 1.89 pA on green at tt,
ss_cold and ff_hot, and no corner gives a request (row noise_quiet_20p). This is an estimate,
since ngspice's devices are silent in transient.

`make crossings` runs each block's shortest bench once at the corner crossings that the three
corners leave out (slow and cold at 1.98 V, fast and hot at 1.62 V, passives against transistors,
sf and fs), outside CI. The record, with its command, is the document Corner crossings.
Every row held at every crossing. The supply crossings of ss_cold and ff_hot are kept in CI as
rows of the project's own with `at = {vdd = ...}`.

Other figures the benches print, from the same runs:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mean ON threshold in log ratio (threshold, 27 C, 24 samples) | 0.16 | | |
| Receptor time constants at 1 nA, P / N (loop), us | 2.64 / 2.50 | 2.95 / 2.80 | 2.45 / 2.29 |
| Cascode source voltages, P / N (loop), V | 1.34 / 0.50 | 1.02 / 0.55 | 1.71 / 0.43 |
| Amplifier output step at reset release (step_20p), mV | 6.1 | 6.0 | 1.8 |
| Amplifier output drift over 20 ms at 20 pA (step_20p), mV | 0.18 | −0.27 | 7.9 |

The main curve is `doc/plots/swing.png`, made by `make demo` from the swing bench at tt.

![Swing bench](doc/plots/swing.png)

## Layout

`layout/caber_pixel.tcl` draws the pixel in one Magic script (`make layout`, about 3 s), from
the kit's generated devices and MIM units, with straight wires and no router. The pixel has four
tiers. The lowest holds the three front ends in a strip along the lower edge, each starting with
the injector's output switch at its PD node, and the injector's mirrors and tees in the corner. Two
middle tiers hold, on each side of the centre line, a row of the channel's devices (the
amplifier's long loads, then the comparator stages), and in the corner two more rows of the
injector. The highest holds each channel's logic and amplifier under its MIM array. Channel B/G
is the mirror image of channel R/G. Supply and bias lines run edge to edge in the lowest and
highest tiers; metal3 bridges join the rows. `make plot-layout` draws the picture below and
prints the size.

| Figure | Value | Source |
|---|---|---|
| Size | 203.8 um x 85.7 um, 17,464 um2 (aspect 2.4) | GDS bounding box |
| DRC, kit KLayout deck and Magic full rules | no violation | `signoff run signoff/caber_drawn.toml` |
| LVS | match, 309 devices and 26 ports | same run |
| fire_1n on the extracted pixel, worst, tt / ss_cold / ff_hot | 0.0146 / 0.0177 / 0.0144 ms | same run |
| Largest digital-to-sensitive coupling | 0.0245 fF, test_bar to PD_R and PD_B | Magic extraction (capacitance) |
| Wiring on PD_R / PD_G / PD_B | 28.0 / 19.1 / 28.0 fF | same extraction |
| Summing node to IN_N / IN_P / C_F bottom plate, wiring only | 22.9 / 22.0 / 2.9 fF (R/G), 22.8 / 22.2 / 2.9 fF (B/G) | same extraction |

The extraction figures are read from `build/extracted/caber_pixel.spice`, which `signoff extract
signoff/caber_drawn.toml caber_pixel` writes; `scripts/coupling.py` prints the largest coupling
between the digital nets (ACK, ack_bar, REQ, comparator stages, TEST, test_bar, SEL, the
injector's logic) and the photodiode nodes, receptor outputs and summing nodes. Most of it lies
inside the injector's output switches themselves. The rows of `signoff/caber.toml` run on the
schematic.

The pixel is not yet at its aim of 12,000 um2 and an aspect ratio of 2:1. Every device has a
guard ring of its own, and every row has its own lanes of metal2 above and below it, which take
more height than the devices. A smaller pixel needs rows that share their lanes, devices that
share their rings and diffusion, or both.

![Layout](doc/plots/layout.png)

### Rows added after the review of the first cut

The rows above were run with a 2 us acknowledge. The bench readout's acknowledge is now 10 us:
after 2 us the follower outputs were still recovering from the reset's closing, and the channel
kept up to 0.43 of the nearer threshold (Design failures, Channel). Every pixel bench above was
run again with it at tt, ss_cold and ff_hot, and each of those rows still holds, with figures
close to the table's (swing R/G less B/G 58, 57 and 63; supply 0.51, 0.50 and 0.54 uA; worst
latency 0.0078 ms at 1 nA, 0.19 ms at 20 pA and 0.0038 ms at 200 nA; no steady, quiet or
common event). The loop, leak and noise benches hold no readout and were not run again. The figures
below come from `signoff sim signoff/caber.toml BENCH --corner tt,ss_cold,ff_hot` on the
schematic, with samples where the row has them.

| Row | Bench figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| channel_residual | channel.residual_share | ≤ 0.1 | 0.018 | 0.017 | 0.021 |
| channel_gain | channel.gain_open | ≥ 250 | 4161 | 3549 | 5154 |
| frontend_common | frontend.common_residual_ln, worst | ≤ 0.065 | 0.016 | 0.015 | 0.021 |
| readout_delay | readout.ack_delay_us | 0.9 to 1.1 us | 1.0005 | 1.0005 | 1.0005 |
| readout_width | readout.ack_width_us | ≥ 9.9 us | 10 | 10 | 10 |
| test_settle | test_start.settle_us | ≤ 125 us | 84 | 94 | 62 |
| test_mode_order | test_mode.order_ok | 1 | 1 | 1 | 1 |
| threshold_light_least | threshold_light.least_ln | ≥ 0.0488 | 0.080 | 0.078 | 0.078 |
| threshold_light_greatest | threshold_light.greatest_ln | ≤ 0.405 | 0.171 | 0.177 | 0.211 |
| release_drift_20p | steady_margin.margin_share | ≤ 0.3 | 0.113 | 0.146 | 0.155 |
| quiet_1n_margin (stretch) | quiet_margin.margin_share | ≤ 0.5 | 0.375 | 0.372 | 0.381 |
| common_2x_margin (stretch) | common_margin.margin_share | ≤ 0.5 | 0.181 | 0.182 | 0.147 |
| threshold_sigma_off_rg | threshold.off_rg_ln, sigma/mean | ≤ 0.25 | 0.116 to 0.122 over 0, 27, 70 C, 24 samples each | | |
| threshold_sigma_off_bg | threshold.off_bg_ln, sigma/mean | ≤ 0.25 | 0.117 to 0.125 over 0, 27, 70 C, 24 samples each | | |
| quiet_1n_mismatch | quiet_margin.events, 8 samples | 0 | 0 in every sample; margin_share 0.34 to 0.42 | | |
| steady_20p_mismatch | steady_margin.events, 8 samples | 0 | 0 in every sample; margin_share 0.11 to 0.16 | | |
| common_2x_mismatch | common_margin.events, 8 samples | 0 | 0 in every sample; margin_share 0.18 to 0.29 | | |

margin_share is the amplifier output's largest move from its reset level over the stimulus
window, over the trip level on the side it moves toward, for the worse channel; the trip levels
are measured at the amplifier output in the same run. Put over the nearer of the two trip
levels instead, the steady 20 pA figure is 0.17, 0.17 and 0.24, and the quiet 1.05x figure
0.61, 0.61 and 0.60.

Thresholds against light, in log ratio, from threshold_light (ON and OFF are alike in both
channels at these nominal runs):

| Light | ON tt | OFF tt | ON ss_cold | OFF ss_cold | ON ff_hot | OFF ff_hot |
|---|---|---|---|---|---|---|
| 20 pA | 0.171 | 0.139 | 0.177 | 0.143 | 0.211 | 0.164 |
| 1 nA | 0.160 | 0.128 | 0.162 | 0.128 | 0.160 | 0.116 |
| 200 nA | 0.102 | 0.080 | 0.099 | 0.078 | 0.113 | 0.078 |

## Open items

Not built yet: the Verilog-A model and its agreement row, the wafer-sort sequencer with its bench,
reset test and OpenROAD flow, the wafer-sort bench, and the four planted faults. Each is a row of
`signoff/pending`, which `make test` prints.

## Ports

| Port | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| PD_R, PD_G, PD_B | analog | photodiode nodes (red and blue junctions push current in, green pulls it out) |
| VB_PRP, VB_CASP | bias | P receptor load and cascode gate lines |
| VB_PRN, VB_CASN | bias | N receptor load and cascode gate lines |
| VB_SFP, VB_SFN | bias | follower current-source gate lines |
| VB_DIFF, VB_CASD | bias | amplifier load and cascode gate lines |
| VB_ON, VB_OFF | bias | comparator load gate lines, which set the thresholds |
| ACK_RG, ACK_BG | input | acknowledge; high resets the channel's amplifier, and must last at least 10 us |
| REQ_ON_RG, REQ_OFF_RG, REQ_ON_BG, REQ_OFF_BG | output | requests, active high until acknowledged |
| TEST, SEL_R, SEL_B | input | test mode and step select |
| IBASE, ISTEP | current input | wafer-sort base and step currents |

Bias lines are gate lines, as an array's bias generator drives them. The benches make them in
`benches/bias.inc` from 16 repeated replicas of each pixel device on a supply of their own.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file; `caber_pixel` is the top |
| `layout/caber_pixel.tcl` | the Magic script that draws the pixel's GDS (build/layout) |
| `benches/` | ngspice decks, and the bench parts: photodiode model, bias lines, XSPICE readout |
| `scripts/events.py` | counts requests in the waveforms that the decks write |
| `scripts/coupling.py` | prints the largest digital-to-sensitive coupling in an extracted netlist |
| `scripts/plot_layout.py` | draws the layout picture and prints the pixel's size |
| `scripts/crossings.py` | runs the block benches at the corner crossings (`make crossings`) |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest tests of the scripts |
| `doc/` | design review, design failures, corner crossings, plots |

## Set-up and test

The kit is SKY130 under `$PDK_ROOT`, with ngspice, and the sign-off command `signoff`, which the
project needs and does not contain. Then:

```
python3 -m pip install pytest matplotlib numpy
make test
```

`make test` runs the pytest tests and then `signoff run` on every configuration in `signoff/`,
and prints `signoff/pending`. The last line of a sign-off run is its verdict. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is
where the first cut stands. `.ci/run` does the same in CI, installing the Python packages in a
virtual environment of its own.
