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
