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
ratio is amplified about twelve times. A slow filter, a transconductor of a few hundred
picoamps on its own capacitor, follows each amplifier, so that a brightness step under coloured
light, whose colour paths settle at different speeds, reaches the comparators only as a small
bump. Two comparators, replicas of the amplifier's input and load with their own load bias,
turn a rise of the filter's output into ON and a fall into OFF. The readout's acknowledge, at
least 10 us long, closes a complementary reset switch across the amplifier and ties the
filter's output to the amplifier's. The document Brightness under colour (doc/brightness.md)
gives the design, its budget and its rows. A test injector mirrors bench currents into the three nodes for wafer sort in the dark.

```
 PD_R ──[receptor P]──[follower P]──C_P──┐
                                          ├──[amplifier, C_F, reset]──[filter]──[ON/OFF]── REQ_ON_RG, REQ_OFF_RG
 PD_G ──[receptor N]──[follower N]──C_N──┘                                           ACK_RG ──┘
                           └────────C_N──┐
                                          ├──[amplifier, C_F, reset]──[filter]──[ON/OFF]── REQ_ON_BG, REQ_OFF_BG
 PD_B ──[receptor P]──[follower P]──C_P──┘                                           ACK_BG ──┘
 TEST, SEL_R, SEL_B, IBASE, ISTEP ──[injector]── into PD_R, PD_G, PD_B
```

## Results

Both sign-off configurations were run by one `.ci/run` on a clean clone: RUN_PLACEHOLDER.
Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, passives high) and ff_hot (ff, 1.98 V,
70 C, passives low). The table below is written by `make datasheet` from that run's figures,
the worst at each corner; the datasheet, doc/datasheet.md, holds the same table with the
brightness-under-colour table and the curves. The source column says what was simulated:
**extracted** is the drawn pixel after Magic's capacitance-only extraction, **schematic** is a
block's transistor netlist loaded with the drawn pixel's front-end wiring
(`benches/wire_loads.inc`), **model** is the Verilog-A model fitted in the same run, and
**RTL** and **routed gates** are the sequencer in Icarus and after the OpenROAD flow. Rows
marked stretch are goals of the project's own that do not gate the sign-off.

<!-- rows: begin -->
<!-- rows: end -->

The filter line has two modes, set by its current alone: the default, 100 pA a unit (the
filter's time constant about 35 us), in which every row runs, and a dim mode at 10 pA a unit,
in which the 125 pA colour bench and the rows named `*_dim` run. The datasheet gives both with
their latencies.

A margin share is the largest move of the comparators' input (the filter's output) from its
reset level over the stimulus window, over the nearer of the channel's two trip levels, which
each run measures from ramps that start at forced resets. The noise rows are estimates from
`.noise`, because ngspice's devices are silent in transient; noise_steady sizes its seeded
noise currents at each corner as the photocurrent's shot noise plus the front end's own noise
referred to the node.

`make crossings` runs each block's shortest bench at the corner crossings that the three corners
leave out, outside CI. Its record, the document Corner crossings, is of the pixel before the
filter; it has not been run on the present circuit.

The acknowledge must last at least 10 us in either mode: after 2 us the follower outputs are
still recovering from the reset's closing (Design failures, Channel). The bench readout's ACK is
10 us.

The main curve is `doc/plots/swing.png`, made by `make demo` from the swing bench at tt.

![Swing bench](doc/plots/swing.png)

## Model

`model/caber_pixel.va` is a continuous-time Verilog-A model of the pixel with the pixel's 27
ports, compiled by OpenVAF (`make model` writes `build/caber_pixel.osdi`). Each photodiode node
is held at its level, and the current taken there, with the injector's and a dark current, is
the receptor's light. A receptor is a pole about its settled level, with tau = C·n·U_T/I; the
level follows the feedback device's law 2·ln(exp(√(I/I_s)) − 1), which is ln(I/I_s) in weak
inversion, so that its slope of n·U_T per e-fold rises by about √(I/I_s)/2 toward strong
inversion. The followers are gains. Each channel has its input capacitors, C_F and the
summing node's own capacitance, an amplifier of finite gain, a reset conductance closed by ACK,
and the step at reset release as a charge that follows ACK's fall once the reset is open. The
channel's filter follows tau·dV/dt = range·tanh(u/range), where u is the amplifier's output
plus the filter's offset less its own output: a pole of tau for small moves and a slew of
range/tau for large ones, with one range rising and another falling, as the pixel's
transconductor rises faster than it falls. While ACK is high the filter follows the amplifier
within 0.1 us, as the pixel's reset gate ties it. The comparator stages integrate the filter's
overdrive past their trip points, so a fast ramp trips them late, as it does the pixel's. The
model has no drift, no supply current and no bias lines (VB_FILT among them): its parameters
hold at the benches' bias and at the corner they were fitted at. The parameters, with their
units, are listed at the top of the file.

The `model` bench (`scripts/model_fit.py`) fits the model at each corner from simulations of the
pixel, never from its thresholds. With ACK held, all three colours step by 1.1x at 20 pA, 1 nA
and 200 nA, which gives each receptor's slope, level, pole and dark current, and each
follower's gain; the rise of the follower's slope from 1 nA to 200 nA gives I_s. With ACK
released at 1 nA, it reads the release step at the amplifier and,
2.5 ms later, the filter's offset; then, from 1.05x steps of each colour 2.5 ms apart, which
fire no comparator, the closed-loop gain at the amplifier and the filter's delay behind the
follower (by settling areas, which add along a chain of stages; the filter's pole is that
delay less the model loop's own); and the filter's level at each request on green ramps of 160
and 40 per second in log ratio, which give each comparator's trip point and speed. Last, green
halves and comes back, each from a forced reset: the amplifier moves about 0.23 V within 10 us,
and the filter's law, driven by the pixel's own amplifier waveform, is fitted to the filter's
output up to the request, which gives its rising and falling slew. The bench then runs the
pixel and the fitted model on the threshold bench's 1 nA ramps, with red and blue moving in
opposite directions so that the colour paths move independently, and prints the largest
relative error of the four thresholds in log ratio. The fitted model card is left in the run
folder as `caber_pixel_fitted.inc`. A deck loads the model with the line
`osdi build/caber_pixel.osdi` in its `.spiceinit` (or `pre_osdi` in `.control`).

| Corner | R/G ON / OFF, pixel | model | B/G ON / OFF, pixel | model | firing_error (max 0.2) |
|---|---|---|---|---|---|
| tt | 0.181 / 0.168 | 0.178 / 0.166 | 0.181 / 0.169 | 0.179 / 0.167 | 0.015 (R/G OFF) |
| ss_cold | 0.183 / 0.177 | 0.182 / 0.176 | 0.183 / 0.178 | 0.181 / 0.176 | 0.011 (B/G ON) |
| ff_hot | 0.184 / 0.142 | 0.187 / 0.137 | 0.186 / 0.144 | 0.188 / 0.138 | 0.043 (B/G OFF) |

| Fitted at tt / ss_cold / ff_hot | Value |
|---|---|
| Receptor slope in weak inversion, red / green, mV per e-fold | 33.1 / 34.2, 29.9 / 31.0, 38.1 / 39.3 |
| Receptor I_s, red / green, uA | 3.6 / 3.4, 2.2 / 2.8, 5.2 / 3.6 |
| Receptor pole capacitance, red, fF (tau at 1 nA, us) | 73 (2.5), 89 (2.7), 60 (2.3) |
| Dark current beyond the bench junction's, red, pA | 0.03, 0.04, 0.93 |
| Follower gain, red / green | 0.841 / 0.819, 0.842 / 0.825, 0.834 / 0.810 |
| R/G C_P / C_N against C_F of 17 fF, fF | 205 / 204, 203 / 204, 205 / 204 |
| R/G trip points ON / OFF from the reset level, mV | 58.9 / −54.7, 55.6 / −50.8, 61.7 / −59.5 |
| R/G release step at the amplifier, mV | 5.5, 6.9, −2.5 |
| R/G filter pole, us, and offset, mV | 27.3 and −5.0, 25.7 and −5.0, 26.8 and −5.4 |
| R/G filter slew rising / falling, mV/us | 2.81 / 1.76, 2.76 / 1.71, 2.83 / 1.81 |

The figures come from `signoff sim signoff/caber.toml model --corner CORNER --schematic` on the
pixel's schematic with the filter at its default 100 pA a unit (pixel), and on the model fitted
in the same run (model); they were not repeated on the extracted layout. A corner's run takes
about 1.1 minutes. B/G matches R/G within 0.1 mV and 0.1 us. The dark current is fitted from
the fall of each receptor's slope between 1 nA and 20 pA, so it stands for that fall more than
for leakage. At ff_hot the model's OFF thresholds sit 4 % below the pixel's. With the planted
fault `blue_finger_on_red` applied to the schematic, the same bench at tt gives
firing_error = 1.63 (B/G ON, 0.068 on the pixel against 0.179 on the model).

## Wafer sort

`rtl/caber_sequencer.sv` is the wafer-sort tester's logic: TEST with both ACK lines held for
800 us, a 1 ms quiet window, then 3 ms dwells of SEL_R high and low and SEL_B high and low, each
accepting one to three requests of its kind through a four-phase handshake, and PASS after the
four in order. Its design, timing, testbench and OpenROAD flow are in the document Wafer-sort
sequencer. The `wafer_sort` deck runs it in Icarus through ngspice's d_cosim against the
extracted pixel in the dark, from a 100 kHz bench clock, its outputs reaching the pixel through
1 kohm with 10 ns edges. It passes at every corner, with one request of each kind 4 to 63 us
into its dwell, and `make wafer-sort-wrong` shows a wrong pixel (the red step into the blue
junction) failing it (the Records document, Wafer sort).

The sequencer's ACK lasts at least one 10 us clock, not the 2 us of the first plan: one clock at
100 kHz is 10 us, and the pixel needs 10 us (above).

## Records

`make records` runs the fitted model through a swing from 1 Hz to 100 kHz, colour sweeps through
the 625, 525 and 460 nm splits at 20 pA, 1 nA and 200 nA, and common steps of 2x and 10x under
each split; `make records-pixel` runs the comparison decks on the extracted pixel, and with
`PIXEL=schematic` both fit and compare on the schematic. The Records document holds the tables,
the comparisons (on the schematic for now) and what failed, and the datasheet shows the curves.
Neither runs in CI.

## Layout

`layout/caber_pixel.tcl` draws the pixel in one Magic script (`make layout`, about 1 s), from
the kit's generated devices and MIM units, with straight wires and no router. From the lower
edge up: the three front ends in one row, each starting with the injector's output switch at
its PD node, with its C_M block over it; the injector in a row of its own, its ports on the right
edge; on each side of the centre line a tier of the channel's long loads and comparator stages,
then a tier of its filter; at the top each channel's logic and amplifier, under its MIM array.
Channel B/G is the mirror image of channel R/G. Each array's 24 C_P, 24 C_N and 2 C_F units
stand in rows of shared plates inside a ring of 34 dummies (the map is in the channel's netlist).
Supply and bias lines run edge to edge, and metal3 bridges join the rows. The script lays the
rows out twice: the first pass draws nothing and measures how far each net's metal2 lane runs,
and the second packs nets whose lanes do not overlap into one lane. `make plot-layout` draws
the picture below and prints the size.

| Figure | Value | Source |
|---|---|---|
| Size | 195.7 um x 102.6 um, 20,087 um2 (aspect 1.9) | GDS bounding box |
| DRC, kit KLayout deck and Magic full rules | no violation | `signoff run signoff/caber_drawn.toml --only drc,lvs` |
| LVS | match, 329 devices and 27 ports | same run |
| fire_1n on the extracted pixel, worst, tt / ss_cold / ff_hot | 0.062 / 0.066 / 0.062 ms | `signoff sim signoff/caber.toml step_1n --corner CORNER -j 1` |
| Largest digital-to-sensitive coupling | 0.0246 fF, test_bar to PD_R | `signoff sim signoff/caber.toml coupling --corner tt` |
| Wiring on PD_R / PD_G / PD_B, to ground and to the receptor output | 36.6 + 12.6 / 13.4 + 9.9 / 36.6 + 12.6 fF | Magic extraction (capacitance), `benches/wire_loads.inc` |
| Wiring on the follower outputs R / G / B | 81 / 121 / 81 fF | same extraction |

The plan's goal of 6,000 um2 is not met; the pixel is 3.3 times that. Every device has a guard
ring of its own, 1.4 um from its neighbour's where the types differ, and each net has its own
metal2 lane on each side of a row. The three attempts so far are recorded under Design failures,
Layout. A pixel of that size needs devices of one type in shared rings and wells, multi-finger
devices with shared diffusion, and the arrays over the transistor tiers.

![Layout](doc/plots/layout.png)

## Planted faults

Each is a patch that the sign-off applies to a copy of the project, and each was caught in the
CI run above.

| Fault | Patch | Caught by |
|---|---|---|
| ack_across_pd: ACK_RG run on metal3 across the PD_R lane without a strap; LVS still matches | `tests/faults/ack_across_pd.patch` | digital_coupling (0.057 fF) |
| single_pfet_reset: the reset switch is a single pfet, in the netlist and the layout, so its P+ leakage is not cancelled | `tests/faults/single_pfet_reset.patch` | channel_release_drift at ff_hot (252 %); tt still passes (19.5 %) |
| fixed_ack_pulse: the sequencer's ACK is a fixed two-clock pulse that does not wait for the request to fall | `tests/faults/fixed_ack_pulse.patch` | sequencer_bench (11 failures) |
| blue_finger_on_red: one of the blue receptor's four feedback fingers takes its gate from the red receptor's output, in the netlist and the layout | `tests/faults/blue_finger_on_red.patch` | model_agreement at every corner (1.62 to 1.65): the pixel's B/G thresholds fall to 0.065 to 0.078 while the fitted model's stay near 0.17 and 0.13 |
| comparators_on_amplifier: both comparators of each channel keep their inputs on the amplifier's output, as before the filter, in the netlist | `tests/faults/comparators_on_amplifier.patch` | colour_10x_3n on the schematic at every corner (8, 8 and 6 requests at tt, ss_cold and ff_hot); not yet in the CI run above |

## Open items

The colour-robust circuit (the document Brightness under colour) is on the schematic only: the
layout does not yet draw the filter, the VB_FILT port or the resized front-end devices, the
Verilog-A model has no filter or VB_FILT port, and the planted fault comparators_on_amplifier
edits the netlist only. threshold_light_spread, a stretch row, is missed at ff_hot (1.44 against
1.3) by the dark current at 20 pA. The pixel is larger than it need be.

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
| VB_FILT | bias | filter tail gate line, which sets the filter's time constant (the 27th port) |
| ACK_RG, ACK_BG | input | acknowledge; high resets the channel's amplifier and filter, and must last at least 10 us |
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
| `scripts/ngspice.py` | runs a deck in a folder of its own, finds its failures, and reads its wrdata files; the kit's models at a corner |
| `scripts/coupling.py` | prints the largest digital-to-sensitive coupling in an extracted netlist |
| `scripts/plot_layout.py` | draws the layout picture and prints the pixel's size |
| `scripts/plot_colour.py` | draws a colour bench's comparator inputs against their trips (doc/plots/colour_steps.png) |
| `scripts/wire_loads.py` | writes the front-end wire loads of `benches/wire_loads.inc` from the extraction (`make wire-loads`) |
| `scripts/crossings.py` | runs the block benches at the corner crossings (`make crossings`) |
| `model/caber_pixel.va` | the Verilog-A pixel model (`make model`) |
| `scripts/model_fit.py`, `scripts/model_decks.py` | the model bench: block measurements, fit, and thresholds of model and pixel; its decks |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `rtl/caber_sequencer.sv` | the wafer-sort sequencer (SystemVerilog) |
| `tb/` | the sequencer's testbench, behavioural pixel and reset test (`make sequencer`) |
| `flow/` | the sequencer through the stock OpenROAD flow (`flow/run.sh`) |
| `scripts/flow_report.py` | reads the flow's reports and prints violations and worst slack |
| `tb/caber_sequencer_cosim.sv` | the sequencer with one input and one output vector, as the wafer-sort deck's d_cosim loads it (`make cosim`) |
| `scripts/plot_wafer_sort.py` | draws the wafer-sort run (`make wafer-sort`) |
| `records/`, `scripts/records.py` | the model's records and their comparison decks for the pixel (`make records`, `make records-pixel`) |
| `scripts/record_decks.py`, `record_figures.py`, `record_plots.py` | the records' decks, their figures from the runs, and their tables and plots |
| `scripts/datasheet_table.py`, `scripts/brightness_table.py`, `scripts/plot_datasheet.py` | the datasheet's table of rows, its brightness-under-colour table and its curves from a sign-off run (`make datasheet`) |
| `tests/` | pytest tests of the scripts, their cases, and the planted faults' patches |
| `doc/` | datasheet, records, sequencer, design review, design failures, corner crossings, plots |

## Set-up and test

The kit is SKY130 under `$PDK_ROOT`, with ngspice, Magic, Netgen, KLayout, OpenVAF, Icarus
Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts (its flow folder in `$FLOW_HOME`), Python 3
with its venv module, and the sign-off command `signoff`, which the project needs and does not
contain. Then, in a fresh clone:

```
make demo
make test
```

Each command makes what it needs first. Both make a Python environment of the clone's own,
`build/venv`, with pytest, matplotlib and numpy from PyPI, and run the scripts and the benches'
scripts in it, so an empty HOME serves. `make demo` draws the layout and runs the main job,
the swing bench on the extracted pixel at tt (about 2 minutes), and plots it in
`doc/plots/swing.png`. `make test` compiles the model and the sequencer, draws the layout, writes
the wire loads from its extraction, runs the pytest tests and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`; it takes about half an hour on 8
cores, and the sign-off reads the specification's locked files from `../shared/lock`, beside
the clone.
The last line of a sign-off run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list. `.ci/run` checks the tools, installs
the system packages that it lacks, and runs `make test`.

The block benches load the front ends with `benches/wire_loads.inc`, written from the extraction
by `make wire-loads`, and the sign-off fails when the committed file differs from a fresh one.
After a layout change, copy build/wire_loads.inc over it.
