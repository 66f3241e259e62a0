# Design failures

Each note says what failed, why, and what fixed it. Figures are from schematic simulations at
the corner named.

## Front end

**Photocurrent lost at the operating point.** With the kit's junction models as written, PD sat
near 0 V and the receptor output at VDD. The diode subcircuit's internal series resistance comes
out near 1e-11 ohm at these areas, and its conductance swamps nanoamp currents at the node. The
bench junctions pass `rs_int=0`, as the kit's own ESD diodes do.

**Singular matrix.** A photodiode node with only its junction had no DC path once gmin was
1e-15 S. Every bench now builds all three front ends.

**Cascode line below ground.** The P receptor's replica stack needed more than 1.62 V with a
0.5 um input pfet, whose V_SG is about 0.85 V at 100 nA at ss_cold. The input is now at minimum
length and the cascode at 0.25 um.

**P feedback out of its window.** A 0.5 um pfet left the load no room at 200 nA at ss_cold, and
a low-VT one pushed the output above the cascode at 20 pA at ff_hot. A standard pfet of
32/0.22 um centres the output between the two.

**P follower gain too low.** A short-channel pfet follower gave 0.73 to 0.78. A low-VT pfet at
0.5 um gives 0.81 to 0.84, matching the N follower.

**P and N settled apart.** The P receptor settled late and a 2x common step left up to 0.08 in
log ratio at ff_hot. The P amplifiers now take 120 nA and the N amplifier 60 nA, and two MIM units
load the N output as the wide feedback gate loads the P output. The residual is now 0.021 at most.

**N receptor margin 46 degrees.** Found once a sign error in the first loop bench, which had
shown margins near 100 degrees, was mended. The two MIM units on the N output raised it to 60
degrees or more.

**Front-end noise.** With 30 nA followers the noise at 20 pA was 0.025 in log ratio at tt, and
with four MIM units of C_M it was 0.028 at ff_hot, where the dark current (5.4 pA on red, 6.5 pA
on green) lowers the slope per e-fold of photocurrent. The followers now run at 5 nA (P) and
10 nA (N), which narrows the noise bandwidth, and C_M is eight units. The estimate is 0.021 at
ff_hot.

## Channel

**No drain-source voltage at reset.** A replica-stack cascode line leaves the amplifier's input
device no drain-source voltage at reset, when its output sits at its gate. The cascode line is a
long pfet diode at ten times the amplifier current instead.

**Open-loop gain under 250.** A plain long nfet load gave 243 to 246, and a longer one did not
help because its output conductance in weak inversion hardly falls with length. A self-cascode
load gives 4,000 to 6,000.

**Unequal thresholds.** Half-width comparator devices fall in another model bin than the
amplifier's and gave ON and OFF thresholds of 83 and 44 mV. The amplifier is now built from two
whole units and each comparator is one of them.

**Reset did not finish in 2 us.** At 30 nA the summing node settles with a time constant near
1 us, and after an event the output landed up to 32 mV off its rest. The amplifier now runs at
60 nA.

**Silent step down at 20 pA.** At ff_hot a 1.5x red step down that followed a step up gave no
request in 20 ms, and at ss_cold it took 9 ms. The dark current makes the step about 1.39x; after
the up step's one ON the output rested just below ON, and with equal load ratios the release
step had put OFF out of reach. The OFF load ratio is now 1.9 against 2.8 for ON, which leaves
both thresholds nearly equal from the release.

**Residual after a 2 us acknowledge.** After a 1.5x step and the readout's 2 us reset, the
amplifier output rested 11 to 15 mV from where a long reset leaves it, toward the opposite
threshold: 0.41 of the nearer threshold at tt and 0.43 at ss_cold. Closing the reset shares the
output node's charge with the summing node, and the summing node kicks the follower outputs
through C_P and C_N. The followers, at 5 and 10 nA, recover with time constants near 1.7 us, and
the channel amplifies what is left at release twelve times. The bench's stand-in followers, at
30 and 60 nA, had hidden part of it; the channel bench now drives the pixel's own followers.
Four times the amplifier current left 0.09 at ss_cold, and faster followers would widen the noise
bandwidth that the front-end noise row holds. The readout's ACK is now 10 us, which leaves 0.017
to 0.021.

## Injector

**Green leakage 0.74 pA at ff_hot.** The middle node of a gated mirror and series switch floated
to the rail. Tee clamps hold each middle node at the far rail with TEST low, giving 0.073 pA.

**Red and blue leakage 0.44 pA at ff_hot.** Mostly gate-induced drain leakage of two pfet
output diffusions with their gates at VDD. Base and step now join ahead of one output switch,
giving 0.22 pA.

**PMOS outputs 8 to 11 % high.** The turn device's drain sat at 1.0 to 1.4 V against its
diode's 0.4 V. A stacked diode biases a cascode on the turn, within 1 %.

**Wrong first request in test mode.** As SEL_R rose, the gate edge of a switch in the step
mirror's drain kicked about 1 fC out of PD_R. The receptor output jumped up through C_M, and
R/G OFF fired before R/G ON at ff_hot. The step is now gated at its mirror's gate, so no switch
sits in the current path.

## Bench parts

**Readout timing.** `d_srlatch` adds its rise delay on top of its set delay, which made ACK late
by 1.2 ns. The wait buffer is 988 ns, so ACK crosses vdd/2 1 us after the request.

**Transient operating point on mismatch samples.** At 0 C about one threshold sample in ten
reached its operating point only through ngspice's transient fallback. The readout's hold came
through a bridge, which reads the analog side only after the logic's first pass, so the first
analog solution had ACK low, both resets open and the summing nodes without a DC path. The hold
is now a latch that starts set and is cleared when the hold ends, and the failing samples
converge by gmin stepping.

**Repeated time stamps.** wrdata prints ten significant digits, so close time points print equal
in long runs. The event script rejects only a decreasing time.

**Colour bench blind on the extraction.** The colour benches' budget loop built its node names from
the loop variable (`v(xdut.xchannel_{$channel}.filtered)`). The sign-off rewrites the literal
hierarchical names of a deck to the extracted netlist's flat ones, and a name built at run time
escapes that, so every colour bench stopped at "no such vector" on the extracted pixel, the
planted comparator fault with it. The loop now reads two vectors named before it with literal
node names.

## Layout

Figures are from Magic's extraction of the drawn pixel (capacitance only).

**No transistors in the layout.** The first extraction found every MOSFET missing, and LVS
counted 36 nets against 81. The script saves each generated device cell to read its contacts
back, and the saved cells could then not be found again when placed. The cell folder is now on
Magic's search path.

**Ideal capacitors in the schematic.** LVS refused the estimated wire loads of caber_pixel.sp
(cwire_*). They are gone; the extraction gives the real loads.

**Reset stubs on C_F.** The summing node's lanes lay farthest from the channel row, so each reset
switch ran its summing stub beside its amplifier stub for about 15 um, and the extraction put
6.6 fF from the summing node to the amplifier output, a third of C_F. The summing lanes now lie
next to the row on both sides, and the figure is 3.2 fF.

**Photodiode lanes side by side.** The three photodiode lanes first ran from the front ends to
the injector's output switches, about 100 um, and adjacent ones coupled 7.6 fF from PD_R to PD_G;
each PD net carried 36 to 47 fF of wiring. The switches now stand at the start of their front
ends, so each PD lane stays within its front end, and their gate lines come from the injector in
the outermost lanes above the row. PD wiring is 20 to 29 fF, and the extraction finds no
capacitance between photodiode nets.

**Switch gates on the photodiode nodes.** The injector's output switches coupled 0.036 fF from
TEST or test_bar to their PD net, over the 0.03 fF aimed at. Of this, 0.0315 fF lay inside the
generated device, its poly gate against its drain contact (extracted from the bare cell), and the
drain stub added 0.004 fF along the gate's end. The switches now have short diffusion contacts
(diffcov 40, 0.026 fF in the bare cell) and take the PD net on the side whose stub steps 0.33 um
out before it rises, and all terminal stubs are of minimum width. When the switches moved into
the front ends, the gate line's riser beside the switch added 0.002 fF; it now drops 2 um
before the switch. That left 0.0297 fF, with 0.0003 fF to spare. The
switches now carry no metal1 on their photodiode contact (the generator's runs along the gate):
li1 leads out to a via of our own, and metal1 leaves past the ring. The bare switch then couples
0.023 fF instead of 0.029 fF, and the pixel's largest coupling is 0.0245 fF.

**C_P and C_N loaded unequally.** With the top-plate bus between rows 3 and 4, next to a row of
C_N, the extraction put 22.7 fF of wiring from the summing node to IN_N and 19.9 fF to IN_P, a
1.1 % difference between the inputs that a common change of light would pass. The bus now runs
between rows 1 and 2 (one C_P row, one C_N row), and the top-plate columns reach into the gaps
next to the ring, so that they cross as many C_P edges as C_N edges: 24.0 fF and 22.0 fF.

**VSS bridge by the array's ring plate.** In the four-tier pixel, with lanes at 0.46 um pitch,
the VSS bridges of the middle rows ended on row C's VSS lane, 1.0 um below the array's ring
plate. The kit deck's capm.2b_a (1.2 um from a bottom plate to other metal3) and Magic's capm.11
both flagged it. Those bridges now go down to row F's VSS lane.

**A riser on the array's ring tap.** When the amplifier's long loads left row C, their two risers
stood just before the array's mark, and the ring's tap column, 0.8 um past the mark, fell on the
second riser. LVS found one load's drain on VSS and the other's open (55 nfets against 56). A
space now follows the risers, and the row procedure refuses an anchor less than 0.8 um from the
column before it or 0.7 um from the device before it.

**Gate lines nearer the front ends.** With fewer lanes above row F (and, on a first try, 0.46 um
pitch there), the test_bar and TEST lanes, which run over all three front ends to their
switches, came 1.8 um nearer, and the photodiode nets saw 0.0265 fF from them instead of
0.0245 fF. Row F's upper lanes keep 0.6 um pitch, and three empty lanes lift the gate lines. In
the fourth area attempt one empty lane is kept, and the largest coupling is 0.0250 fF.

**Estimated wire loads ten times low.** The block benches (loop, noise, frontend, channel) loaded
each photodiode node with 2 fF of wiring and each follower output with 4 or 8 fF. The extraction
gives 10 to 18 fF from each photodiode node to ground and 9.6 fF more to its receptor output, and
65 to 135 fF on the follower outputs, most of it the MIM bottom plates' own capacitance to the
substrate. The block benches now take these loads from `benches/wire_loads.inc`, which
`scripts/wire_loads.py` writes from the extraction and the sign-off compares with a fresh one.
The receptor margin moved from 63.7 to 64.7 degrees at tt, because the photodiode-to-output
wiring adds to C_M, and the noise estimate fell from 0.0213 to 0.0196 at ff_hot.

**Start-up from the dark slower when drawn.** On the schematic the pixel settled 94 us after
TEST rose at ss_cold, and test mode held ACK for 250 us. On the extracted pixel the photodiode
nodes carry their real wiring and the start-up takes 154 to 177 us, so the settle row (half the
hold) failed. Test mode now holds ACK for 400 us after TEST rises, 2.3 times the ss_cold figure.

**Layout behind the schematic.** Once the channels gained the filter, `make layout wire-loads`
stopped at "the port VB_FILT has no label on a drawn shape of the top cell": the script still drew
the pixel without the filter and with the earlier front-end sizes. It now draws each channel's
filter, the comparators' gates on the filter's output, VB_FILT edge to edge and the current
front-end sizes (the 96 um P feedback as twelve 8 um fingers, the 16 um N feedback as two). LVS
matches 329 devices and 27 ports.

**Area goal of 6,000 um2 not reached.** Four attempts, each DRC clean and matching LVS:

| Attempt | Size | What limited it |
|---|---|---|
| 1. The filter in a tier of its own, the P feedback as four 24 um fingers | 207.9 x 120.3 um, 25,017 um2 | the 24 um fingers made the front-end row 26 um tall; the front-end row, with the injector's mirrors at its end, 207 um long |
| 2. The P feedback as 8 um fingers, the injector in a row of its own, loads and comparator stages in one tier, the arrays 4 um lower | 195.7 x 111.4 um, 21,797 um2 | one metal2 lane for each net on each side of a row; the arrays no lower (below) |
| 3. Lanes packed in a second pass of the script; the comparators' cascodes in row C | 195.7 x 102.6 um, 20,087 um2 | every device in its own guard ring, 1.4 um from the next where the types differ; the filter's tier and the front-end row 194 um long, row C 194 um |
| 4. Devices of one type side by side share one ring side; an nfet beside a pfet 0.6 um from it; risers in 0.6 um gaps in rows C and F; the filter's MOS capacitors in the loads' row; the lanes of two tiers one lane pitch apart, and 0.4 um from every row but F; one empty lane under row F's gate lines instead of three | 175.0 x 94.4 um, 16,525 um2 | the width: row C's logic ahead of its array (32.5 um) and the array (54.5 um) on each side, with the loads' row and the front-end row within 2 um of it; the height: five tiers, each with its own lanes above and below (the injector's row 43 lanes, row C 19 below it), and the arrays over row C only |

A 6,000 um2 pixel needs multi-finger devices with shared diffusion, long devices folded or
turned, fewer tiers with shared lanes, and the arrays over the transistor tiers with the bridges
taken around them.

**Shared rings put VDD beside the photodiode.** With every device's contacted ring side on its
left, the P feedback fingers' PD sources ran 0.2 um from the next finger's VDD ring column, and
the extracted capacitance from PD_R to VSS and VDD rose from 35.6 to 37.2 fF. The fingers now
alternate in orientation: two sources face each other across a ring side without contacts, and
two contacted ring sides coincide. The figure is now 29.2 fF.

**Source stub beside its contact.** Next to a shared ring side the source stub first stepped
0.3 um instead of 0.4 um, and left a 0.045 um gap of metal1 above the contact's own metal (107
m1.2 errors in the kit deck). It now steps 0.25 um and rises from the contact's metal.

**Two kinds of pfet 0.6 um apart.** The narrow gap between different device types also put the
low-threshold follower 0.6 um from the standard current source, two separate n-wells against
1.27 um (nwell.2a). The narrow gap now applies only between an nfet and a pfet.

**Arrays lower, with the tiers closer.** Dropping the channel arrays 6 or 8 um instead of 4 um
over row C's lower lanes moved those lanes down past the rows of via2 tabs, which they keep
0.6 um from, and the lowest reached tier G's lanes; the script stops there. The drop stays 4 um.

**Gate lines over the front ends, again.** Without the empty lane under test_bar and TEST, or
with row F's upper lanes 0.4 um from it instead of 0.8 um, the photodiode nets saw 0.0268 or
0.0266 fF from test_bar instead of 0.0250 fF. Row F keeps the empty lane and the 0.8 um.

**Filter lanes at the centre line.** With the MOS capacitors gone from the filter's row, its last
risers stood at the centre line, and the R/G and B/G lanes of the filter's output, which share
one lane, met there. The row ends with a 1.5 um space.

**ACK under the top plates.** Lowering the channel arrays 5 to 16 um over row C's lower lanes put
the ACK and ack_bar lanes under the gaps between plate rows, where the top plates' metal4 columns
pass: 0.037 to 0.09 fF from ACK or ack_bar to the summing node, against 0.03 fF allowed. Moving
those lanes to the end, under the dummy ring, still left 0.031 to 0.09 fF. The arrays now reach
down 4 um, and the largest coupling is 0.0246 fF.

**Lane packing broke the mirror.** Packing each net into the first free lane on its own put a
channel net and its mirror image in different lanes: 5.0 fF from the filter's mirror node to
its output in R/G, 7.3 fF in B/G. It also put ACK beside the filter's output, 5.9 fF against
3.1 fF before. Mirror pairs now move together, and the filter's gate lanes keep their order.

**ON requests in a stream when drawn.** Each drawn pixel tried at ff_hot, the first one too,
fired ON in both channels again and again in step_1n (and, after some changes, at tt and
1.98 V), while the schematic passed. At each reset's release the amplifier's output stepped up
70 to 175 mV, against the 1 to 6 mV that the filter's offset is set for, and the filter took it
to the ON trip. ACK's lane ran beside the amplifier's, 5.6 to 6.4 fF between them, and 3.1 fF
to the filter's output. Giving ack_bar an equal coupling did not help, which points to the
charge that ACK couples in while the reset switch is still closing: it stays on C_F, and ack_bar
rises one inverter later. ACK and ack_bar now run in the lanes and bridges farthest from the
amplifier's and the filter's (0.4 and 0.3 fF from ACK), the release step is about 1 mV at
ff_hot, and step_1n passes at tt and ff_hot.

## Sequencer

**Testbench cases ended before the verdict.** Each case first waited with join_any on the
behavioural pixel's task and on the verdict. The pixel's task returns after its last answer, about
3 ms before PASS, so every passing case was reported as having no verdict. The pixel now starts in
a fork of its own (join_none), and the case waits only for the verdict or the 20 ms limit.

**Behavioural pixel did not compile.** A task argument named `release` is a Verilog keyword (force
and release), and Icarus reported syntax errors. The argument is now release_delay.

**Flow's slack report failed.** flow/slack.tcl first called sta::find_corner, which this
OpenROAD's timer no longer has (its corners are now called scenes), and the final report step
stopped. The script now uses `sta::worst_slack -corner NAME -max` (and -min). After the failure,
a second `make` took the report step as done because its log existed, so flow/run.sh empties its
work folder before every run.

## Wafer sort

**Tester lines fought the pixel's pins.** The first wafer-sort deck named the sequencer's digital
nodes after its ports (test, ack_rg, pass). ngspice folds case, so each of those was also the
analog pin of the same name, and TEST sat at 3.27 V on a 1.8 V supply while PASS only reached
vdd/2. The digital nodes now carry a `_bit` suffix. The deck's own result vector had shadowed the
PASS node in the same way, and it has another name too.

**Start-up from the dark outgrew the hold's margin.** On the extracted pixel with the filter and
the straightened receptors, test_start settled in 222 us at tt, 292 us at ss_cold and 247 us at
ff_hot, past the 200 us that half of the 400 us hold allowed (it was 177 us before). The front
ends slew for about 150 us from the dark, with the larger feedback devices and twice the
photodiode wiring, and each late request restarts its channel. The last request also moved with
the solver's settings and with the photodiode wiring: the tt deck gave 222 us as the sign-off
runs it, 358 us in ngspice's default compatibility mode, and 640 us with half the photodiode
wiring to the rails, so the start-up is not a figure to hold close. The hold grew to 800 us (SETTLE 80
clocks), test_mode follows it, and the test_settle row stays at half the hold.

## Records

Figures are from the fitted model and from the extracted pixel at tt, as the Records document
gives them.

**Common steps fire under the colour splits.** At 1 nA per junction the extracted pixel fires
on a common step once a split leaves the three currents unequal: under the 625 nm split a 2x step
fires R/G OFF as the light steps back down, and a 10x step fires under both the 625 nm and
460 nm splits. At 20 pA under the 625 nm split a 2x step fires five requests. The model fires
on the same edges. With red four times green (625 nm) the red receptor settles about four times
faster than green, so after a common edge the two follower outputs do not cancel until both have
settled, and the amplifier kicks past its trip. The specification's common-step rows, with all
three junctions at 1 nA, stay silent. Nothing is changed in the pixel here; the records list the
case as unmet.

**Model runs at 1 Hz took minutes.** The first swing decks kept the 10 us time step of the
70 Hz bench at every frequency, so a three-second run needed 300,000 steps, and it was stopped
after two minutes. The step is now a thousandth of the period below 100 Hz.

**Swing runs ended short of their last cycle.** The stop time, printed to nine digits, fell a
few parts in 1e10 short of the last cycle's end, and the count refused the run. Each swing run
now goes one step past it.

## Model

**Receptor would not start.** The first receptor was the feedback device's law itself,
C dV/dt = 1 nA exp(±(V − level)/slope) − I. Far from its level, at the operating point's first
guess, the node's conductance fell to 1e-19 S and ngspice reported a singular matrix on the green
receptor. The receptor is now a pole about its log level, C dV/dt = (I/slope)(V_settled − V),
which has the same small-signal tau = C slope / I and no exponential in the node voltage.

**Release step of the wrong size and sign.** The release step was first a ddt of a tanh of ACK.
In ngspice that charge was not conserved: a 5 mV step came out as −10.8 mV on the bench, and
as 2.7 mV to 13 mV on a small deck, depending on the ACK edge and the time step. The tanh now
drives an internal node, and the charge onto the summing node is linear in that node's voltage.
The step is then 5.000 mV for any edge.

**ON threshold 5.5 % high.** The trip points were first read on green ramps of 100 per second in
log ratio. At that rate the ON comparator, whose stage runs at 11 nA, answers about 2 mV past its
static trip point, against about 1 mV on the comparison's 40 per second, so the model's ON sat
at 0.178 against the pixel's 0.169 at tt. The model's comparators now integrate their overdrive,
and the fit takes the trip point and this speed from ramps at 160 and 40 per second. The error
at tt fell from 0.056 to 0.024.

**A colour coupling hidden by the common ramp.** On the threshold bench's ramp, red and blue
rise and fall together. A pixel whose blue feedback partly follows red then gives the same B/G
thresholds as a sound one, while its B/G channel answers red alone. The comparison ramps now
move red and blue in opposite directions.

**Bench junction leakage counted twice.** The fit subtracts the bench junctions' own leakage
from the dark current it finds, since the model's photodiode nodes pass that leakage on as
light. The first version read the hold sources' currents with the wrong signs, found no bench
leakage, and at ff_hot gave the red receptor 8.2 pA of dark current of its own on top of the
junction's 5.4 pA. Each junction's leakage is now taken in its light's direction, and the red
receptor's own dark current at ff_hot is 2.9 pA. The thresholds at 1 nA moved by less than 1 %.

**Linear filter fired on a 10x step.** The model's filter was first a linear pole of the fitted
tau (27 us at tt). The pixel's filter is a transconductor whose tail current limits it: after a
2x green step, with the amplifier 0.23 V away within 10 us, its output rose 45 mV in the first
20 us where the linear pole gives 83 mV. On the 10x common step under the 625 nm split at 1 nA,
the linear model fired once, with a margin share of 1.27, while the schematic pixel stayed
silent at 0.39. The filter is now tau dV/dt = range tanh(u / range), with range fitted from the
pixel's slew after those steps: 2.81 mV/us rising and 1.76 mV/us falling at tt. The margin share
is then 0.51 and the model silent. The firing error on the slow threshold ramps did not move.
Figures from `signoff sim signoff/caber.toml model --corner tt --schematic` and
`scripts/records.py brightness` on the model fitted there.

**Model silent where the pixel fires at 200 nA.** The model's receptor had one slope per e-fold
at every current. Under the 625 nm split at 200 nA, red at 0.4 to 0.8 uA and green at 0.1 to
0.2 uA, the schematic's R/G input sat 21 mV above its reset level through a 2x step, and a 10x
step fired once each way; the model stayed at 0.10 of the nearer trip. The front ends' own
slopes rise about 11 % from 1 nA to 200 nA at tt (follower output 28.1 to 31.2 mV per e-fold
for red, 28.3 to 31.6 for green), as the feedback devices leave weak inversion, and the fit had
measured that rise and not used it. The receptor's level now follows 2 ln(exp(sqrt(I / I_s)) - 1),
with I_s (3.4 to 3.6 uA at tt) fitted from that rise, and the model fires twice under every split
at 200 nA, as the schematic does. Figures from `make records PIXEL=schematic JOBS=2` and the
schematic's brightness decks.

**A comparator with no measurable delay stopped the model.** On the extracted pixel at ss_cold the
B/G OFF comparator tripped at the same level on both ramps, and the fit gave it a speed of 1e12
per volt-second. The model's stage was then so stiff that ngspice found no operating point
("singular matrix" on the stage's node), and the model bench failed. Such a comparator now gets
1e9, which still puts its overshoot at the faster ramp under a millivolt; the bench gives 0.017
at ss_cold on the extraction.

## Build

**`make demo` failed on a fresh clone.** The swing bench runs on the extracted pixel, and nothing
drew the layout first, so signoff found no GDS; and `make test` needed a pip install before it.
Both targets now make the clone's Python environment, and `make demo` draws the layout first.

**Swing plot named the wrong netlist.** The plot's title still said transistor schematic from
before the pixel was drawn, while the swing bench simulates the extracted pixel. The Makefile now
gives the title, which names the run and what it simulated.

## Brightness under colour

Figures are from schematic runs at tt unless a corner is named, on the colour_3n, channel,
frontend and loop benches (the document Brightness under colour describes them).

**Straight slopes are not matched slopes.** The first cut of the filter left the 10x step under
the 625 nm split firing once each way: the comparators' input settled 73 mV toward ON after the
step up, against a 37 mV OFF trip. The regular pfet feedback's slope rises from 33.9 mV per e-fold
at 0.5 nA to 35.2 at 2 nA and 41 at 20 nA, and the N feedback's 1/1 nfet does the same, so the
two paths match at equal currents but not with red at 2 nA and green at 0.5 nA. A low-VT pfet of
96/0.5 (34.4 to 35.3 mV over 0.5 to 20 nA) and an nfet of 16/1 keep both slopes within 2 %.

**Low-VT feedback crushed the P cascode.** The low-VT feedback holds its gate 0.17 V above PD at
20 pA, so the receptor's output rose above the cascode's source and left it 3.6 mV; the red
slope fell 16 % at 20 pA. A 0.5 um input holds PD 0.35 V lower (0.98 V at tt), which leaves the
cascode about 210 mV at ff_hot and 20 pA and the load about 217 mV at ss_cold and 200 nA.

**Red path 2.4 % below green.** With PD lower, the P feedback's source sits further from its
well, so its slope fell to 33.5 mV against the N feedback's 34.6. A minimum-length low-VT
follower has 1.5 % more gain than the 0.5 um one and brings the two paths within 1 % at 1 nA at
every corner (frontend.gain_ratio 0.986 to 0.998).

**Boosting the filter from the amplifier's load line.** A VB_DIFF unit switched into the filter's
tail by ACK kicked the VB_DIFF line as ACK fell, which moved the amplifier's reset level while
the reset opened: the release step grew from 9.0 to 15.5 mV.

**Boosting the filter at all.** With the boost on the filter's own line, the transconductor's
tail and mirror nodes had to move 0.15 to 0.25 V at picoamps once ACK fell, and the filter's
output rose 32 mV over the next 100 us. The bias now never changes; a switch closed by ACK ties
the filter's output to the amplifier's output instead.

**The mirror remembered the last event.** When the amplifier fell past the filter, the
transconductor's input device cut off and its mirror gate rose about 0.3 V, which a 10 us ACK
did not undo: the channel's residual was 0.21 of the nearer trip. A bleed of a quarter of the
tail on each mirror side keeps the mirror on (residual 0.03 to 0.05). A larger mirror, for
offset, brought it back to 0.16, and four times the current and capacitor took it to 0.02.

**Filter offset.** With 4 um² devices the filter's offset had a sigma of 5.5 mV (8 samples), and
the R/G OFF threshold's sigma over mean reached 0.19 at 70 C. With 16 um² devices it is 2.5 mV.

**Release step at the comparators.** The filter's switch added 2.2 mV to the amplifier's release
step and the transconductor's own offset 2.5 mV, so the comparators' input moved up to 24 mV
toward ON over 20 ms at ff_hot (channel_release_drift 36.7 %). The feedback side of the pair is
now wider than the input side, a designed offset that cancels most of the release step at the
comparators, and the OFF load takes 2.6 times the amplifier's half current so that OFF sits
about as far from the rest level as ON.

**Offset tuned on the wrong release step.** The designed offset was first sized at -11 mV (a
ratio of 1.375) from the channel bench, whose amplifier steps 8 to 11 mV at the release. In the
pixel the amplifier steps only 1 to 6 mV, so the comparators' input came to rest 5 mV (tt) to
13.7 mV (ff_hot) below its reset level, and quiet_1n_margin reached 0.505 at ff_hot. A ratio of
1.15 (about -5 mV) leaves the rest level within 0.5 mV at tt and 7.6 mV at ff_hot.

**A slower filter delayed the start-up.** With the filter line at 40 pA a unit (tau_f about
80 us), the dark pixel's start-up move at ff_hot ended 6 mV past the ON trip, and the filter
took 2.5 time constants to reach it: the last request came 298 us after TEST's rise, against
the 200 us of test_settle. At 80 pA it came at 193 us, at 100 pA at 172 us; the default is now
100 pA, which halves the transit's rejection against 40 pA but leaves every colour step quiet.

**Trips read at the amplifier.** With the filter in place, the channel bench's trips read at the
amplifier's output on its 3 ms ramp came out 11 mV high, because the filter lags the ramp.
The channel and margin benches now read the comparators' input, the filter's output.
