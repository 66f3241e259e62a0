Design review of the Caber plan
===============================

The plan was read, before any design work, by reviewers who had only the specification and the
plan, and who worked concrete cases through it. The table keeps each failing case, how severe it
was, what the plan changed, and what now covers it. The numbers in the cases are hand calculations
from the kit's model files, made when the plan was read; the figures that cover them come from
the benches named.

Entries 1 to 13 come from the first review of the plan. Entry 14 comes from a second reading of
the plan and the specification, which found one more case. Entries 15 to 18 come from the
review of the first cut and of the plan for layout, logic and model; that reviewer worked its
cases with short ngspice decks outside the project and by hand from the kit's tech file.
Entries 19 to 24 come from the third review, of the plan beyond the specification (the plan,
section Beyond the specification); that reviewer worked its cases by hand and with short ngspice
decks of the schematic cells outside the project, and found entry 24 by simulating the extracted
pixel with a rippled supply. Parts of that plan that are not built yet stand in
``signoff/pending`` under keys with no colon, and the entries name those keys. Entry 25 comes
from simulations of the extracted pixel in steady light at ff_hot for longer than the rows'
20 ms.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 1.5x red step at 1 nA raises the amplifier output by about 90 mV. With the ON load
       above I_DIFF the comparator called OFF trips, so every up step reports OFF and wafer
       sort fails in its first phase.
     - high
     - The ON comparator's load is below I_DIFF and the OFF comparator's above it. The sign
       chain is written out in the channel's netlist.
     - ``step_1n``: each step's first request must be of the expected kind (``wrong_first``,
       a row of the project's own, and ``latency_ms``); ``test_mode``; ``wafer_sort``, in which
       each dwell's first request is of its kind at every corner.
   * - 2
     - The comparators rest at opposite levels. With one inverter on each, one request rests
       asserted, the readout resets every 3 us and the steady benches count thousands of
       requests.
     - medium
     - ON takes one inverter and OFF takes two, so both requests rest low.
     - ``steady_20p``, ``steady_200n``, ``supply``.
   * - 3
     - ngspice's default gmin of 1e-12 S puts about 1 pA across the reset switch's junction on
       the floating amplifier input, and the output drifts about 100 mV/ms.
     - high
     - gmin is 1e-15 S in the configuration's ``[spice]`` options, and every bench starts
       with ACK asserted.
     - Every steady and quiet row; the ``drift_mv`` figure of ``step_20p``, ``step_200n``
       and ``channel``.
   * - 4
     - One minimum diffusion leaks about 70 fA at 70 C. On one unit of C_F the amplifier
       output reaches the threshold within 8 ms of steady light at ff_hot.
     - high
     - A complementary reset switch with equal input-side diffusions, so the N+ and P+
       leakages cancel; C_F of two units and inputs of 24 units.
     - ``steady_20p`` and ``steady_200n`` at ff_hot; ``drift_mv``.
   * - 5
     - A minimum pfet reset switch releases 0.3 to 0.65 fC at ff, a 23 to 39 mV output step,
       which moves OFF to about 0.06 in log ratio where a 1.05x step plus drift fires it.
     - high
     - Complementary switch, whose channel charges partly cancel, and C_F of two units.
     - ``quiet_1n``; the ``release_step_mv`` figure at every corner.
   * - 6
     - A cascode line made by a same-size diode leaves the amplifier's input device no
       drain-source voltage, so the receptor loop rails at every corner.
     - high
     - Cascode lines come from replica stacks, current-source lines from 16 repeated replicas
       at 16 times the current. The channel amplifier's cascode line is a long pfet diode at
       ten times its current, because a replica stack leaves that input device no
       drain-source voltage at reset, when its output sits at its gate.
     - Every receptor row; ``loop`` prints the cascode source voltages ``vcas_p`` and
       ``vcas_n``.
   * - 7
     - The receptor's least damping is about the square root of n·C_M/C_PD and does not depend
       on bias. With only overlap capacitance as C_M it is 0.07 to 0.14, and a three-point
       loop bench can miss the dip.
     - high
     - An explicit compensation capacitor from each receptor output to its node. The loop
       bench takes three points a decade from 20 pA to 200 nA.
     - ``receptor_stability``.
   * - 8
     - The bench junctions and the feedback overlaps differ, so the P and N receptors settle
       1.7 to 4 times apart, and a 2x common step shows 0.14 to 0.33 in log ratio in transit.
     - high
     - Junctions of about 40 fF each at bias; equal C_M dominates both time constants.
     - ``common_2x``, ``common_10x``; ``loop`` prints ``tau_p_us`` and ``tau_n_us``.
   * - 9
     - The chain gain left out the amplifier's finite-gain loss, so a 60 mV threshold meant
       0.24 to 0.28 in log ratio, and the far threshold reached the worst effective 1.5x step
       at 20 pA and ff_hot.
     - medium
     - Amplifier open-loop gain of at least 250, and I_DIFF/I_ON set from the measured chain
       gain.
     - ``fire_20p`` at ff_hot; ``quiet_1n``; ``gain_open`` of the ``channel`` bench.
   * - 10
     - A 10 um by 10 um green junction leaks about 13.6 pA at 70 C, so a 1.5x green step at
       20 pA is seen as only about 1.3x. A bench that steps only red and blue hides it.
     - medium
     - The green junction is 6 um by 6 um, and the step benches step every junction up and
       down.
     - ``fire_20p``, ``fire_200n``.
   * - 11
     - Threshold sigma at 0 C is about 0.26 of its mean, over the 0.25 row, and 24 samples
       scatter sigma by 15 %.
     - high
     - Aim at 0.17: pfet_01v8 amplifier and comparator inputs of at least 2 um², NMOS loads
       of at least 4 um², bias lines from 16 replicas.
     - ``threshold_sigma_rg``, ``threshold_sigma_bg``.
   * - 12
     - Wafer sort resets before the receptors leave the dark state, so both channels fire
       during settling, and a 1.5x step gives two ONs, so a phase that ends at its first
       event leaves a late OFF in the next phase.
     - high
     - The sequencer holds ACK from TEST's rise for a settle time (entry 15 replaced five
       time constants with a start-up transient: 400 us, later 800 us), waits for a quiet window, uses
       fixed SEL dwells, and accepts one to three requests of the expected kind in each phase.
     - ``sequencer_bench`` (two and three requests a dwell pass, four fail); ``wafer_sort`` at
       every corner; ``test_mode`` shows the kinds in order on the transistor pixel.
   * - 13
     - CI time: 117 runs of 2 minutes on 7 free cores, with extraction and faults, is about
       38 minutes, and a 1 MHz co-simulation clock forces 2,000 timepoints a millisecond.
     - medium
     - A CPU table in the plan, threshold ramps within 20 ms, corner runs of at most
       2.5 minutes, and a 100 kHz sequencer clock.
     - The CI log's time and each bench's ``minutes``.
   * - 14
     - Shot noise of the photocurrent and of the feedback device gives n·kT/C_M at each
       receptor output: with one MIM unit as C_M, 0.023 in log ratio per receptor and 0.032
       for a channel's two, only four sigma from the near-side threshold margin of 0.13.
       ngspice's transient is silent, so the steady benches cannot show the false requests.
       The case held: the ``noise`` bench, run once outside CI with C_M cut to one unit, gave
       0.036 at tt and 0.050 at ff_hot.
     - high
     - C_M is eight MIM units on both receptor types. Four, as first proposed, left 0.028 at
       ff_hot, where the dark current lowers the slope per e-fold of photocurrent. The
       followers run at 5 nA and 10 nA, which narrows the noise bandwidth. The noise bench
       estimates the noise from ``.noise`` with the photocurrent's shot noise added.
     - ``receptor_noise``, a row of the project's own on ``noise.ln_rms`` at 0.0217, six sigma
       inside the 0.13 margin.
   * - 15
     - Wafer sort's settle time was five small-signal time constants, but TEST's rise is a
       large-signal start-up from the dark. At ss, 1.62 V and 0 C with a 20 us ACK hold the
       injector lines settle in 20 to 50 us, the red receptor slews for about 80 us, and a
       dozen requests of every kind follow inside the quiet window, so a good pixel fails.
       ``test_mode`` raised TEST before the operating point and held ACK for 1 ms, so it
       could not show the start-up.
     - high
     - ``test_start`` raises TEST after the operating point through the tester's 1 kohm with
       ACK answering requests, and prints the time to the last request or follower move: on
       the extracted pixel 175 us at tt, 177 us at ss_cold and 154 us at ff_hot (the schematic,
       with lighter photodiode wiring, gave 84, 94 and 62 us). ``test_mode`` raises TEST in the
       run and holds ACK for 400 us after it, 2.3 times the ss_cold figure, then a 1 ms quiet
       window. The sequencer (``rtl/caber_sequencer.sv``) takes the same hold, 40 clocks of
       its 100 kHz clock. The straightened receptors and the redrawn front ends later took
       the extracted start-up to 222, 292 and 247 us, and the hold grew to 800 us (80
       clocks), twice the row's limit.
     - ``test_settle`` (``test_start.settle_us`` at most 400 us, half the hold) and
       ``test_mode_order`` at every corner; ``wafer_sort``, the sequencer in Icarus on the
       extracted pixel, at every corner, with no request outside its dwell.
   * - 16
     - No limit held the coupling into the photodiode nets. At tt, 20 pA and steady light,
       0.2 fF from ACK_RG to PD_R moved the released R/G output by -40 mV and 0.3 fF fired
       R/G OFF 3.9 us after release. One minimum crossing of metal1 and metal2 is about
       0.035 fF, and the plan had every signal line cross the pixel.
     - high
     - The layout keeps ACK, REQ, TEST, SEL and the comparator stages clear of the PD nets,
       receptor outputs, C_M plates and summing nodes; the largest coupling left is less than
       one minimum crossing. The injector's output switches sit at their PD nodes with TEST and
       test_bar brought in from the far side. ``scripts/coupling.py`` prints the largest
       coupling from the extracted netlist.
     - ``digital_coupling`` (``coupling.digital_sensitive_ff`` at most 0.03 fF; 0.0245 fF,
       test_bar to PD_R and PD_B, most of it inside the switch device); ``steady_20p``,
       ``steady_200n`` and ``noise_quiet_20p`` on the extracted pixel; the planted layout
       fault ``ack_across_pd``, which runs ACK_RG across PD_R and must fail the coupling row.
   * - 17
     - The model left out the amplifier's step at reset release. At tt the trips sit at +61.8
       and -37.7 mV from the reset level and the release step is +6.1 mV, so a model without
       it puts OFF 14 % low and ON 11 % high, and no row held the release step plus 20 ms of
       drift against the thresholds.
     - medium
     - ``steady_margin`` releases the pixel at 20 pA, holds the light for 20 ms, then finds
       each channel's trip levels at the amplifier output from ramps that start at forced
       resets, and prints the largest move from the reset level over the nearer trip level.
       The model applies the release step that its bench measures at each corner as a charge
       onto the summing node once the reset has opened. The model fault is a feedback finger
       of the blue receptor gated by the red receptor, a cross term that no block fit has.
     - ``release_drift_20p`` at 0.3 of the nearer threshold, every corner, on the extracted
       pixel; ``channel_release_drift`` on the channel alone, which the planted fault
       ``single_pfet_reset`` (a reset switch of one pfet) must fail at ff_hot;
       ``model_agreement`` at every corner, which the planted fault ``blue_finger_on_red``
       must fail.
   * - 18
     - A checkerboard capacitor map cannot share bottom plates, since like units touch only at
       corners. Separate plates need 1.2 um between bottom plates (capm.2b) and 1.34 um from a
       MIM to unrelated metal3 (capm.11), so each array grows by about half, every plate needs
       a via2 tab outside the MIM, and the 48 input units must be joined in metal2.
     - medium
     - Like units touch along an edge. Rows 1 and 5 of each array are C_P, rows 2 and 4 are
       C_N, and row 3 is P P N N F F N N P P, so the map is mirrored about its centre row and
       column with C_F at the centre, and each row shares one metal3 plate. Rows suit the
       kit's unit, whose bottom-plate contact is on its side. The map is written out in the
       channel's netlist.
     - DRC and LVS of ``signoff/caber_drawn.toml`` (no violation, match); ``fire_1n`` on the
       extracted pixel at every corner; ``threshold_sigma_*`` on the schematic.
   * - 19
     - The built receptors cannot be swapped onto SKY130's n+ / p-well / deep n-well stack. A P
       receptor holds its node at 1.32 V (tt), 1.00 V (ss_cold) and 1.69 V (ff_hot) and an N
       receptor at 0.50, 0.55 and 0.43 V, so with the p-well on a P receptor and n+ and deep
       n-well on N receptors both stack junctions are forward-biased by 0.46 to 1.26 V, and a
       2,000 um² stack passes 0.59 uA at ss_cold, far above any photocurrent.
     - high
     - The p-well must sit lowest: the stacked photodiode needs receptors that hold a
       current-in node near ground and current-out nodes high. The photodiode is re-planned
       before it is scheduled.
     - Pending key ``stacked-photodiode``; nothing is built for it yet.
   * - 20
     - A light window of 20 % at a 100 um pitch carries 2.6 pF (p-well), 2.0 pF (n+) and
       0.8 pF (deep n-well) at tt, against the bench junctions' 40 fF. With eight C_M units the
       receptor's C_M/C_PD falls to 0.03 (rule at least 0.16), about 20° of phase margin;
       restoring it needs about 45 units a receptor and a time constant 5.5 times longer.
     - high
     - The array tile reserves its window unconnected; the receptors, C_M, time constant and
       latency are re-derived for the diode's capacitance with the photodiode, and checked
       against receptor_stability before the pitch is final.
     - Pending keys ``tile`` (the reserved window) and ``stacked-photodiode``.
   * - 21
     - A pole in the three followers is not one pole: their time constants mismatch by about
       6 % (sigma of the 1/4 current sources, 40 samples at tt), which alone leaves ln k times
       that mismatch over e of transit, 0.048 of log ratio per sigma on a 10x step, about 0.6 of
       the near trip at 1.5 sigma.
     - high
     - The shared pole sits after the sum: a transconductor in unity feedback between each
       amplifier and its comparators, on its own capacitor and its own bias line (VB_FILT),
       reset with the amplifier by ACK. The followers are unchanged.
     - ``colour_3n_mismatch``: 2x and 10x steps under the three splits at 3 nA, 8 samples at
       tt, no request; the colour benches print the largest move over the nearer trip.
   * - 22
     - Separate allowances add up to a trip. A 3 % slope mismatch leaves 0.58 of the trip on a
       10x step; with half the trip for transit and 0.16 for the release step the sum is about
       1.2 trips with every allowance met. The slope match needed is 1.9 % or better at 1 nA
       and 1.1 % or better at 140 nA.
     - medium
     - One budget a row, in the document Brightness under colour: transit, static residual,
       release step and mismatch added. The receptors' slopes were straightened and their
       path gains matched within 1 %, and the filter's designed offset cancels most of the
       release step.
     - ``colour_2x_3n``, ``colour_10x_3n``, ``colour_2x_140n`` and ``colour_3n_mismatch``; the
       colour benches print each term.
   * - 23
     - A whole 16 x 16 array in transistors is about 79,000 devices. One extracted pixel takes
       about 5 CPU-minutes for 13.5 ms of wafer sort, so the array needs some 20 CPU-hours a
       corner, against a CI budget of 200 core-minutes.
     - high
     - The transistor proof is a small array of extracted tiles with the real periphery at
       every corner in CI; the 16 x 16 bench runs the fitted model in every tile as a recorded
       make target.
     - Pending key ``array``; nothing is built for it yet.
   * - 24
     - The red and blue paths follow VDD and the green path follows VSS, and the amplifier's
       input and the comparators' trips are referred to VDD, so a supply change reaches the
       amplifier output as about 12.7 times itself against trips of +60 and -38 mV. On the
       extracted pixel at tt and 1 nA, with VDD and the bias supply rippled together from 1 ms,
       5 mV peak at 1 kHz fired 24 to 33 requests of each kind in 20 ms, 20 mV fired 100 to 141,
       and 2 mV fired none. In an array the handshake's switching currents on a shared supply
       would fire the pixels.
     - high
     - The tile gives the handshake and line drivers their own supply and keeps their ground
       currents off the pixel's; the datasheet states the pixel supply's ripple tolerance from a
       bench; the array feeds the pixels from a quiet rail.
     - Pending key ``tile`` (its supply rows and the ripple figure); the datasheet's Known
       limits state the finding until then.
   * - 25
     - After a release, summing-node leakage moves the comparators' input toward a trip, so at
       ff_hot a channel in steady light fires long after 20 ms.
     - medium
     - None yet.
     - Pending key ``steady-light``; the datasheet's Known limits state the finding until then.
