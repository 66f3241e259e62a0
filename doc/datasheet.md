# Caber pixel datasheet

Caber is a colour-opponent temporal-contrast pixel for an event-based machine-vision sensor in
SKY130. Its two event channels, red/green and blue/green, raise an ON or OFF request when their
photocurrent ratio has moved by about 1.2x since the channel was last acknowledged, and stay
silent when only brightness moves. A test injector lets a wafer-sort tester check both channels
in the dark. The pixel is drawn (203.8 um x 85.7 um) and every pixel figure below comes from its
extracted netlist unless the table says otherwise.

## Block diagram

```
 PD_R ──[receptor P]──[follower P]──C_P──┐
                                          ├──[amplifier, C_F, reset]──[ON/OFF]── REQ_ON_RG, REQ_OFF_RG
 PD_G ──[receptor N]──[follower N]──C_N──┘                                  ACK_RG ──┘
                           └────────C_N──┐
                                          ├──[amplifier, C_F, reset]──[ON/OFF]── REQ_ON_BG, REQ_OFF_BG
 PD_B ──[receptor P]──[follower P]──C_P──┘                                  ACK_BG ──┘
 TEST, SEL_R, SEL_B, IBASE, ISTEP ──[injector]── into PD_R, PD_G, PD_B
```

Each photodiode node is held by a logarithmic photoreceptor: red and blue by P-type receptors,
green by an N-type receptor, so that a common change of light moves the receptor outputs in
opposite directions. Source followers buffer the receptors. In each channel one P follower and
the green N follower drive 24-unit MIM capacitor arrays onto the floating input of a cascoded
differencing amplifier with a 2-unit feedback capacitor: a common change of light cancels, and a
change of ratio is amplified about twelve times. Two comparators, replicas of the amplifier's
input and load, turn a rise of the amplifier output into ON and a fall into OFF. The
acknowledge closes a complementary reset switch across the amplifier.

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
| ACK_RG, ACK_BG | input | acknowledge; high resets the channel's amplifier; at least 10 us |
| REQ_ON_RG, REQ_OFF_RG, REQ_ON_BG, REQ_OFF_BG | output | requests, high until acknowledged |
| TEST, SEL_R, SEL_B | input | test mode, and which junction receives the step current |
| IBASE, ISTEP | current input | wafer-sort base and step currents |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | 0 C to 70 C |
| Photocurrent per junction | 20 pA to 200 nA |
| Bias lines | gate lines from the array's bias generator; on the benches, 16 replicas of each pixel device fed with 120 nA (VB_PRP, VB_CASP), 60 nA (VB_PRN, VB_CASN), 5 nA (VB_SFP), 10 nA (VB_SFN), 30 nA (VB_DIFF), 10.7 nA (VB_ON), 57 nA (VB_OFF) and 600 nA (VB_CASD) |
| Acknowledge | at least 10 us high; the bench readout answers 1 us after a request |
| Wafer sort | TEST high, IBASE 1 nA, ISTEP 0.5 nA, dark |
| Area | 203.8 um x 85.7 um, 17,464 um² |

The corners of every run are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). Rows named
`*_ss_cold_1v98` and `*_ff_hot_1v62` take the supply to the other end at those corners.

## Results

Every row of the sign-off configuration `signoff/caber.toml` (the specification's limits and the
project's own rows), with its limit and its worst figure at each corner. The source column says
what was simulated: *extracted* is the drawn pixel after Magic's capacitance-only extraction,
*schematic* is a block's transistor netlist loaded with the drawn pixel's front-end wiring, and
the model row compares the Verilog-A model with the extracted pixel. A blank cell is a corner at
which the row is not judged. `make datasheet RUN="..."` writes the table from the last sign-off
run's values; the run is named in the table's first line.

<!-- rows: begin -->
<!-- rows: end -->

The drawn configuration `signoff/caber_drawn.toml` judges the layout on its own: no DRC
violation (the kit's KLayout deck and Magic's full rules), an LVS match of 309 devices and 26
ports, and fire_1n on the extraction, in the same run.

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

Wafer sort at tt: the sequencer in Icarus through d_cosim, on the extracted pixel in the dark:

![Wafer sort](plots/wafer_sort.png)

Layout:

![Layout](plots/layout.png)

## Model

model/caber_pixel.va is a continuous-time Verilog-A model of the pixel with the same 26 ports,
for OpenVAF. It holds the receptors' log law, slope, dark current and light-dependent pole, the
followers' gains, the weighted capacitive sum, the amplifier's finite gain, the reset as a
conductance driven by ACK with the amplifier's step at reset release, and comparators with their
trip points and speed. The `model` bench fits it at each corner from block simulations of the
extracted pixel, runs it and the pixel on the same ramps, and prints the larger relative error of
the firing thresholds in log ratio (model_agreement, at most 0.2). It has no supply current, no
bias lines, no mismatch and no drift after release; its parameters hold at the corner and bias
they were fitted at.

## Wafer sort

rtl/caber_sequencer.sv raises TEST with both ACK lines high for 400 us (the start-up from the
dark settles in 177 us at ss_cold on the extracted pixel), requires a 1 ms quiet window, then
raises SEL_R for 3 ms, drops it for 3 ms, and does the same with SEL_B. Each dwell accepts one to
three requests of its kind (R/G ON, R/G OFF, B/G ON, B/G OFF), each answered by a four-phase
handshake whose ACK lasts at least one 10 us clock and until the request falls, and ends on a
1 ms quiet window. PASS rises 13.4 ms after TEST. The Wafer-sort sequencer document gives the
timing, the faults that raise FAIL, and the OpenROAD flow's results.

## Known limits

- **Common steps under unequal colour.** The pixel stays silent on 2x steps of all three
  currents when they are equal (common_2x, and 10x as a stretch row). Under a colour split the
  receptors carry unequal currents and settle at different speeds, and a step of brightness
  faster than the slower receptor fires: at 1 nA, a 2x step under the 625 nm split fires one
  R/G OFF, and a 10x step fires under the 625 and 460 nm splits, on the extracted pixel at tt;
  the model adds requests at 20 pA under every split. No step fires at 200 nA. Steps slower than
  the slower receptor's time constant (3 us at 1 nA, about 150 us at 20 pA) are not affected. The
  Records document holds the runs.
- **Margins under mismatch.** quiet_1n_margin, a stretch row, is missed (0.51 to 0.57 of the
  nearer threshold at the corners for a 1.05x step, against 0.5), and 8 mismatch samples at tt
  reach 0.88 without a request. The release step and 20 ms of drift at 20 pA reach 0.36 of the
  nearer threshold in one sample of eight, against 0.3 at the corners (release_drift_20p).
- **Acknowledge.** ACK must last at least 10 us: after 2 us the followers are still recovering
  from the reset's closing and the channel keeps up to 0.43 of the nearer threshold.
- **Area.** 17,464 um², larger than the circuit needs: every device has its own guard ring,
  every row has its own wiring lanes, and about 18 % of the area is empty.
- **Noise.** ngspice's devices are silent in transient, so the noise rows are estimates from
  `.noise`, and noise_steady drives seeded noise currents sized from it.
- **Model.** The model agrees within 0.05 in log ratio at every corner, but it has no drift: at
  ff_hot the pixel's amplifier drifts toward ON after release and the model's ON threshold sits
  5 % above the pixel's. Its dark current at tt and ss_cold stands for the fall of the receptor
  slope at 20 pA more than for leakage.
