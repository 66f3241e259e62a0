# Brightness under colour

The pixel must stay silent when only brightness changes, and under coloured light too: under the
specification's 625 nm split (0.68/0.16/0.16 of R/G/B), its 525 nm split (0.47/0.22/0.31) and
its 460 nm split (0.175/0.275/0.55). The first cut met the common-step rows, which use equal
currents, but a 2x step at 1 nA a junction under the 625 nm split fired one R/G OFF and 10x
steps fired under the 625 and 460 nm splits (the Records document, Brightness steps). Three
changes make it quiet under every split:

- a slow first-order filter between each differencing amplifier and its comparators, shared by
  both colour paths, so mismatch cannot split it;
- receptor slopes that stay straight over the currents a split puts on the two paths, and path
  gains matched within 1 %;
- a designed offset in the filter that cancels most of the amplifier's step at the reset's
  release, with the OFF trip moved out to match ON.

Every figure below comes from the transistor schematic, loaded with the drawn pixel's front-end
wiring, made while the layout did not yet draw the new devices. Runs are `signoff sim
signoff/caber.toml BENCH --corner CORNER --schematic` on commit bd3ad27. The same rows on the
extracted pixel, from the sign-off run, are in the datasheet (Results, Brightness under colour):
all met, with margin shares at 3 nA and 140 nA at most 0.38 at the corners and 0.39 over the
mismatch samples.

## How a common step reaches the comparators

A common step of k moves both receptor outputs by ln k, and the capacitive sum cancels it. Four
terms survive, and they add:

| Term | Cause | Answer in the design |
|---|---|---|
| Transit | Receptor i settles with tau_i = C n U_T / I_i, so under a split the two paths move at different speeds; their difference peaks near 0.49 ln k at the 625 nm split's ratio of 4.25 | the filter: the transit reaches the comparators only as its area over tau_f, and a large one only as the filter's slew |
| Static residual | Cancellation needs C_P s_R g_R = C_N s_G g_G, each at its own path's current; a step of k leaves ln k times the mismatch | straight slopes from low-VT and wide feedback devices, and a follower that matches the path gains |
| Release step | The reset switch's charge moves the amplifier at the release | the filter's designed offset |
| Mismatch | Offsets of the filter and path-gain mismatch | 16 um² filter devices, matched arrays |

## The filter

Each channel's filter is a five-transistor transconductor in unity feedback: an nfet pair on a
tail of four filter line units, a pfet mirror, and a bleed of one unit on each mirror side, so
the mirror never turns off. It drives a pfet MOS capacitor and the two comparators' input gates.
At the default line current (100 pA a unit) its time constant is 32 to 34 us and it slews at
about 2 mV/us, so a transit larger than its linear range of about 70 mV passes only as a slew.
ACK ties the filter's output to the amplifier's through a complementary switch; the
transconductor's own bias never changes, because switching its tail at ACK left its inner nodes
0.2 V to move at picoamps (the document Design failures, Brightness under colour). The feedback
side of the pair is 1.15 times wider than the input side: the filter rests about 5 mV below its
input, which cancels most of the amplifier's release step in the pixel.

| Filter figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Time constant, us | 32.4 | 34.4 | 32.4 | loop (filter_tau_us) |
| Phase margin of its loop, degrees | 80.5 | 80.0 | 81.2 | loop (filter_stability) |
| Offset at the default line current, mV | -5.1 | -5.0 | -5.5 | channel, on the followers alone (filter_offset_mv) |
| Offset sigma, 8 samples, mV | 2.5 | | | channel, 8 samples at tt, with the pair's ratio at 1.375 and a 40 pA line |
| Residual of the 10 us ACK, share of the nearer trip | 0.021 | 0.016 | 0.023 | channel (channel_residual, at most 0.1) |

The channel bench drives the channel from the followers alone, whose release step is larger
than the pixel's, so its offset and release figures differ from the pixel's; the colour benches
give the pixel's.

## The front ends

| Device | Before | Now | Why |
|---|---|---|---|
| P feedback | pfet 32/0.22 | low-VT pfet 96/0.5 | slope 34.4 to 35.3 mV per e-fold from 0.5 to 20 nA, against 33.9 to 41 |
| N feedback | nfet 1/1 | nfet 16/1 | slope 34.6 to 35.7 mV over the same currents, against 33.4 to 39 |
| P amplifier input | pfet 8/0.15 | pfet 8/0.5 | holds PD 0.35 V lower, so the cascode has room above the low-VT feedback's output |
| N amplifier input | nfet 2/0.5 | nfet 1/2 | raises PD a little, for the N cascode's room |
| P follower | low-VT pfet 4/0.5 | low-VT pfet 8/0.35 | 1.5 % more gain, which matches the red and green paths within 1 % |

The slopes are of the devices alone, from DC sweeps at tt. The frontend bench's path-gain ratio
of red to green, at 1 nA, is 0.993 at tt, 0.986 at ss_cold and 0.998 at ff_hot. Receptor
time constants at 1 nA are 2.8 us (P) and 3.2 us (N) at tt, and the receptor loops keep at least
61.6 degrees of phase margin at every corner.

## The budget

Each row's terms, in shares of the nearer trip (55.2 mV at tt, 51.2 at ss_cold, 60.0 at ff_hot),
by hand and from the colour benches, which print each term for each split and channel. The run
figures are the worst split and channel at the corner named; the largest move, which the rows
hold under 1 with no request, is the worst sum that actually occurred.

| Row | Term | Hand | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| colour_2x_3n | transit | at most 0.49 | 0.30 | 0.31 | 0.23 |
| | static residual | 0.07 | 0.04 | 0.07 | 0.07 |
| | release | 0.07 | 0.01 | 0.04 | 0.13 |
| | mismatch | 0.2 | 0.05 more, 8 samples | | |
| | largest move | at most 0.83 | 0.29 | 0.35 | 0.35 |
| colour_10x_3n | transit | at most 0.78 | 0.40 | 0.49 | 0.30 |
| | static residual | 0.25 | 0.17 | 0.26 | 0.18 |
| | release | 0.07 | 0.01 | 0.04 | 0.13 |
| | mismatch | 0.33 | 0.07 more, 8 samples | | |
| | largest move | at most 1.4 | 0.39 | 0.45 | 0.40 |
| colour_2x_140n | transit | 0.02 | 0.00 | 0.02 | 0.01 |
| | static residual | 0.13 | 0.15 | 0.21 | 0.11 |
| | release | 0.07 | 0.01 | 0.04 | 0.13 |
| | mismatch | 0.15 | not run | | |
| | largest move | 0.37 | 0.16 | 0.25 | 0.23 |
| colour_2x_125p (stretch, dim mode) | transit | at most 1.2 | 0.52 | 0.55 | 0.06 |
| | static residual | 0.1 at 27 C, 0.4 at 70 C | 0.02 | 0.04 | 0.81 |
| | release | 0.07 | 0.01 | 0.04 | 0.13 |
| | mismatch | 0.2 | not run | | |
| | largest move | | 0.51 | 0.57 | 0.69 |

The hand figures use 310 mV at the comparators per unit of log ratio, tau_f = 35 us (350 us in
the dim mode) and a slew of 2 mV/us (0.2 in the dim mode), and they work as follows.

- **Transit.** For a step back down of k under the 625 nm split at 3 nA, green at 0.48 nA
  settles with 6.6 us and red at 2 nA with 1.4 us. The difference stays past the filter's
  linear range for tau_G ln(ln k / 0.23), 7 us for 2x and 15 us for 10x, during which the filter
  slews 14 and 30 mV; the rest of the transit adds at most 0.23 tau_G / tau_f of log ratio, 13
  mV. At 140 nA the receptors settle within 0.15 us and the transit's area over tau_f is under
  1 mV. At 125 pA green at 20 pA settles with 160 us and red at 85 pA with 33 us; the filter in
  the dim mode slews for most of the transit, about 70 mV. The hand figures are bounds: the runs
  give a half to a third of them, because the receptors' large-signal response to a step down
  is gentler than the linear one and the amplifier clips the transit's peak.
- **Static residual.** ln k times the path-gain mismatch (at most 1.4 % at 1 nA over the three
  corners) and the slopes' difference between the two paths' currents (at most 0.5 % from 0.5 to
  20 nA). At 140 nA the slopes bend: red between 95 and 190 nA has a slope about 2 % above green
  between 22 and 44 nA. At 125 pA the dark current, about 1 pA a junction at 27 C and several
  picoamps at 70 C, compresses green at 20 pA more than red at 85 pA.
- **Release.** The pixel's amplifier steps 1 to 6 mV at the release over the corners, and the
  filter's offset takes 5 mV back.
- **Mismatch.** Three sigma of the filter's offset (2.5 mV) and of the path gains, ln k times
  about 1.5 %.

Under mismatch (8 samples at tt, colour_3n) the largest move spreads from 0.28 to 0.34 on the
2x steps and from 0.34 to 0.46 on the 10x steps, with no request in any sample; the worst
sample's release is 5.3 mV. The 125 pA row at ff_hot is the one near its trip: the dark current
at 70 C, which no circuit here removes, leaves 0.81 of the trip as static residual.

## Modes

The filter line (VB_FILT) sets the filter's time constant, so the array's bias generator can
trade latency for rejection without a change in the pixel.

| Mode | VB_FILT line | tau_f at tt | Latency of a 1.5x step, worst of the corners | Rows it runs |
|---|---|---|---|---|
| default | 100 pA a unit | 32 us | 0.045 ms at 1 nA, 0.28 ms at 20 pA, 0.045 ms at 200 nA | every row but colour_2x_125p |
| dim | 10 pA a unit | about 350 us | not run | colour_2x_125p (stretch) |

A longer default rejects more of the transit (at 40 pA a unit the 10x step's transit term was
0.21 of the trip at ss_cold, against 0.49 now), but a ratio move that ends just past a trip then fires later: the dark
pixel's start-up at ff_hot fired its last request 298 us after TEST's rise, against the 200 us
of test_settle (the document Design failures). With the default at 100 pA test_settle is 151 us
at ff_hot and 165 us at ss_cold.

## Benches and rows

| Bench | Stimulus | CPU a run, tt / ss_cold / ff_hot |
|---|---|---|
| colour_3n | 3 nA in all: under each split, its release, then 2x up and back and 10x up and back, 1 ms a level; the splits reached by 0.5 ms colour changes, each followed by a forced reset; trip ramps at the end | 15.5 / 16.3 / 19.1 s |
| colour_140n | 140 nA in all: 2x up and back under each split, 1 ms a level | 14.2 / 15.5 / 15.7 s |
| colour_125p | 125 pA in all (every junction at least 20 pA), dim mode: 2x up and back, 3 ms a level | 14.3 / 14.9 / 16.7 s |

The 8 mismatch samples of colour_3n took 150 s of CPU together.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| colour_2x_3n | colour_3n.events_2x | 0 | 0 | 0 | 0 | schematic |
| colour_10x_3n | colour_3n.events_10x | 0 | 0 | 0 | 0 | schematic |
| colour_2x_140n | colour_140n.events_2x | 0 | 0 | 0 | 0 | schematic |
| colour_3n_mismatch | colour_3n.events, 8 samples at tt | 0 | 0 in every sample | | | schematic |
| colour_2x_125p (stretch, dim mode) | colour_125p.events_2x | 0 | 0 | 0 | 0 | schematic |
| filter_stability | loop.filter_pm_deg | at least 45 degrees | 80.5 | 80.0 | 81.2 | schematic |
| threshold_light_spread (stretch) | threshold_light.spread | at most 1.3 | 1.15 | 1.19 | 1.44 | schematic |

The spread is each threshold's greatest over its least at 20 pA, 1 nA and 200 nA, worst of the
four; it was 1.67 for ON at tt before the slopes were straightened. At ff_hot the dark current
lifts the 20 pA thresholds (ON 0.23 in log ratio against 0.18 at 1 nA), which the stretch row
misses.

The colour benches print each channel's largest move over the nearer trip for each split and
step (margin_2x_625 and so on), their worst (margin_2x, margin_10x), and each term of the budget
(release_rg_625_mv, static_10x_rg_625_mv, transit_10x_rg_625_mv and so on).

![Colour steps at 3 nA](plots/colour_steps.png)

The plot is `scripts/plot_colour.py` on the colour_3n run at tt (schematic), from the first
release. Each split's windows start at its release: the 625 nm split from 0.5 ms, 525 nm from
5.75 ms and 460 nm from 11 ms. The excursions at 5 to 5.7 ms and 10.3 to 10.9 ms are the colour
changes, whose requests the readout answers outside the windows; the trip lines are drawn from
each channel's reset level.

## Open

- threshold_light_spread (stretch) is missed at ff_hot by the dark current at 20 pA (1.45 on
  the extracted pixel in the sign-off run).
- No row covers 10x steps at 140 nA and above, or steps at 20 pA a junction in the default
  mode; the Records document shows both firing on the schematic and the model.
