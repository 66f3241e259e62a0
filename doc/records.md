# Records

These records run the pixel's Verilog-A model through stimuli that are too long for CI: a swing
of rising frequency, long colour sweeps through the three splits, and common steps of brightness
under each split. Each record is also checked at one or more points on the extracted pixel, with
the same deck run on both. The last section gives the wafer sort, the sequencer against the
extracted pixel. A figure marked *model* comes from model/caber_pixel.va fitted at tt. A figure
marked *extracted* comes from the drawn pixel after Magic's capacitance-only extraction,
simulated at tt (tt process, 1.8 V, 27 C) unless a corner is named. Of all this, only the
wafer_sort bench runs in CI, as a sign-off row.

## Running them

| Command | What it runs | Outputs |
|---|---|---|
| `make records-fit` | `signoff sim signoff/caber.toml model --corner tt --out build/records/fit` | the fit's printed lines, `build/records/fit/spec/model/tt/command.log` |
| `make records-frequency` | `scripts/records.py frequency` on the model | `build/records/frequency/`, `doc/plots/events_frequency.png` |
| `make records-colour` | `scripts/records.py colour` on the model | `build/records/colour/`, `doc/plots/colour_sweep.png` |
| `make records-brightness` | `scripts/records.py brightness` on the model | `build/records/brightness/`, `doc/plots/brightness_steps.png` |
| `make records` | the three records above | |
| `make records-pixel` | each comparison deck by `signoff sim records/caber_records.toml BENCH --corner tt`, then `scripts/records.py compare` | `build/records/pixel/`, `build/records/comparison.md`, both plots redrawn with the pixel's points |
| `make wafer-sort` | `signoff sim signoff/caber.toml wafer_sort --corner tt` on the extracted pixel, then `scripts/plot_wafer_sort.py` | `doc/plots/wafer_sort.png` |
| `make wafer-sort-wrong` | the wafer_sort bench at tt on a copy of the project with a deliberate test bug | `build/wafer_sort_wrong/` |

`scripts/records.py` writes each model deck, runs ngspice with one thread and at most two runs at
once, counts requests with `scripts/events.py`, and writes a table (Markdown and CSV) and a plot
for each record. A model deck holds the kit's tt models, the bench parts of `benches/` (bias
lines, photodiodes, readout and the sources of `benches/pixel_bench.inc`) and the model in place
of the pixel, loaded from `build/caber_pixel.osdi`. A comparison deck in `records/` is written by
`scripts/records.py decks`; the model runs the very same file, with its includes made absolute
and the amplifier probes renamed to the model's inner nodes. `records/caber_records.toml` is a
sign-off configuration of its own, with the pixel's cell and SPICE settings and these benches
only, and no rows.

The model figures below come from one fit, `make records-fit` (`signoff sim signoff/caber.toml
model --corner tt`) on the model and fit of main at commit 064400d, and the records run on it by
`make records JOBS=2`. The fit printed firing_error = 0.0230 and these thresholds, in ln(ratio),
from the comparison ramps at 1 nA, which move red and blue in opposite directions:

| Threshold | Extracted | Model |
|---|---|---|
| R/G ON | 0.169 | 0.173 |
| R/G OFF | 0.133 | 0.135 |
| B/G ON | 0.170 | 0.173 |
| B/G OFF | 0.133 | 0.134 |

The extracted pixel's comparison runs were not repeated for these figures. They were made by
`make records-pixel` from the same cells, layout and comparison decks (`scripts/records.py decks
--check` finds no deck changed), and that target would run them again. The comparison was
redrawn instead by its last step alone, `python3 scripts/records.py compare --out build/records
--fit build/records/fit/spec/model/tt/command.log --plots doc/plots`, which takes the model's
side from the comparison runs of `make records`.

### Definitions

A light level is the mean of the three junction currents, so under a split each junction
carries three times the level times its share. At 1 nA under the 625 nm split, red carries
2.04 nA and green and blue 0.48 nA each.

Between two splits each share moves geometrically (its logarithm is linear in time) and the
three are scaled back to a sum of one. Each ln ratio then moves linearly in time and the level
holds.

The expected count of a leg is its change of ln ratio over the threshold of the kind it moves
toward, taken from the fit's model thresholds above. It leaves out the dark current, which the
fit puts at 1.0 to 1.2 pA a junction and which compresses the ratios at 20 pA.

The margin of a common step is the amplifier output's largest move from its level just before
the release, over the stepped window, divided by the nearer of its two trip levels, for the
worse channel. The trip levels come from ramps of both ratios at the end of the same run, each
from a forced reset (100 per second, or 20 per second at 20 pA). The model exposes its amplifier
output as an inner node, so both sources give this figure. A kick of a few microseconds can pass
the trip level without a request, because the comparator needs time to switch, so a margin just
above 1 with no request is a near miss.

## Requests against swing frequency

Red and green swing ±40 % about 1 nA, out of phase, with blue at 1 nA (the specification's swing).
Each run releases ACK at 0.5 ms and starts the swing there, skips one cycle (or 0.2 ms, whichever
is longer), and counts the next two cycles below 10 Hz, three up to 1 kHz, and five above.

| Frequency (Hz) | Cycles | R/G ON | R/G OFF | B/G ON | B/G OFF | Fewest R/G ON, OFF in a cycle |
|---|---|---|---|---|---|---|
| 1 | 2 | 9 | 11.5 | 4 | 5 | 9, 11 |
| 3 | 2 | 9 | 11.5 | 4 | 5 | 9, 11 |
| 10 | 3 | 8.67 | 11 | 4 | 5 | 8, 11 |
| 30 | 3 | 8.67 | 11.3 | 4 | 5 | 8, 11 |
| 70 | 3 | 8 | 10.7 | 4 | 5 | 7, 10 |
| 200 | 3 | 7.67 | 10.7 | 3 | 4 | 7, 10 |
| 500 | 3 | 6.67 | 9.33 | 3 | 4 | 6, 9 |
| 1000 | 5 | 5.6 | 7.8 | 3 | 4 | 5, 7 |
| 2000 | 5 | 4.8 | 6.8 | 3 | 4 | 4, 6 |
| 3000 | 5 | 4 | 5 | 2 | 3 | 4, 5 |
| 5000 | 5 | 3 | 4 | 2 | 2.6 | 3, 4 |
| 10000 | 5 | 2 | 3 | 1 | 1.6 | 2, 3 |
| 20000 | 5 | 1 | 2 | 1 | 1 | 1, 2 |
| 50000 | 5 | 1 | 0 | 1 | 0 | 1, 0 |
| 100000 | 5 | 0.4 | 0.4 | 0 | 0 | 0, 0 |

At low frequency ln(R/G) moves 1.69 from peak to peak, which over the model's thresholds is 9.8
ON and 12.5 OFF, and the model gives 9 and 11.5. A half cycle gives up to one request fewer,
because the amplifier is part of the way toward the other trip when the ratio turns, and at 10
and 30 Hz one cycle in three gives one R/G ON fewer. ln(B/G) moves half as far. From about 70 Hz
each request takes a larger share of the swing, because the ratio keeps moving through the
comparator's delay and the readout's 1 us wait and 10 us ACK, during which the channel is held
in reset. By 5 kHz the R/G requests are a third of the low-frequency count, by 20 kHz one ON and
two OFF a cycle remain, and at 100 kHz fewer than one. At 50 kHz the model gives one R/G ON and
one B/G ON a cycle and no OFF. A swing that fired by its size would give both kinds, so we read
this as a drift of the ratios' mean, which these runs do not show directly.

![Requests per cycle against frequency](plots/events_frequency.png)

## Colour sweeps

The light moves from the 625 nm split to 525 nm and 460 nm and back, 100 ms a leg, at 20 pA,
1 nA and 200 nA. Each cell gives the model's requests and, in parentheses, the expected count.

| Level | Leg (nm) | R/G ON | R/G OFF | B/G ON | B/G OFF |
|---|---|---|---|---|---|
| 20 pA | steady 625 | 0 | 0 | 0 | 0 |
| 20 pA | 625 to 525 | 0 | 4 (5.1) | 1 (2.0) | 0 |
| 20 pA | 525 to 460 | 0 | 9 (9.0) | 2 (2.0) | 0 |
| 20 pA | 460 to 525 | 6 (7.0) | 0 | 0 | 1 (2.6) |
| 20 pA | 525 to 625 | 4 (4.0) | 0 | 0 | 2 (2.6) |
| 1 nA | steady 625 | 0 | 0 | 0 | 0 |
| 1 nA | 625 to 525 | 0 | 5 (5.1) | 2 (2.0) | 0 |
| 1 nA | 525 to 460 | 0 | 9 (9.0) | 2 (2.0) | 0 |
| 1 nA | 460 to 525 | 7 (7.0) | 0 | 0 | 2 (2.6) |
| 1 nA | 525 to 625 | 4 (4.0) | 0 | 0 | 3 (2.6) |
| 200 nA | steady 625 | 0 | 0 | 0 | 0 |
| 200 nA | 625 to 525 | 0 | 5 (5.1) | 2 (2.0) | 0 |
| 200 nA | 525 to 460 | 0 | 9 (9.0) | 2 (2.0) | 0 |
| 200 nA | 460 to 525 | 7 (7.0) | 0 | 0 | 2 (2.6) |
| 200 nA | 525 to 625 | 4 (4.0) | 0 | 0 | 3 (2.6) |

![Colour sweeps](plots/colour_sweep.png)

## Brightness steps

All three currents step up by 2x, dwell, step back, then do the same with 10x, under each split.
The dwell is 2 ms (5 ms at 20 pA), and the specification expects no request.

| Split (nm) | Level | Requests, 2x | Requests, 10x | Margin, 2x | Margin, 10x |
|---|---|---|---|---|---|
| 625 | 20 pA | 5 | 12 | 2.28 | 7.02 |
| 625 | 1 nA | 1 | 2 | 2.17 | 4.69 |
| 625 | 200 nA | 0 | 0 | 0.196 | 0.315 |
| 525 | 20 pA | 1 | 11 | 1.66 | 4.68 |
| 525 | 1 nA | 1 | 2 | 1.26 | 2.95 |
| 525 | 200 nA | 0 | 0 | 0.193 | 0.315 |
| 460 | 20 pA | 1 | 13 | 1.57 | 4.85 |
| 460 | 1 nA | 0 | 3 | 1.14 | 3.24 |
| 460 | 200 nA | 0 | 0 | 0.194 | 0.315 |

![Common steps](plots/brightness_steps.png)

## Comparison with the extracted pixel

Each comparison deck ran on the extracted pixel by `signoff sim records/caber_records.toml BENCH
--corner tt` and on the model. The 70 Hz swing is the CI bench `benches/swing.sp` as it is.

The swing at three frequencies, requests per cycle:

| Deck | Frequency | R/G ON, extracted / model | R/G OFF | B/G ON | B/G OFF |
|---|---|---|---|---|---|
| `benches/swing.sp` | 70 Hz | 8.6 / 8.0 | 10.8 / 10.6 | 4 / 4 | 5 / 5 |
| `records/swing_fast.sp` | 5 kHz | 3 / 3 | 4 / 4 | 2 / 2 | 3 / 2.6 |
| `records/swing_50k.sp` | 50 kHz | 1 / 1 | 0 / 0 | 0 / 1 | 1 / 0 |

The colour sweep `records/colour_1n.sp` runs 625 to 525 to 460 nm at 1 nA, 7 ms a leg. Neither
source fires in the 0.5 ms of steady light before it, and neither gives a request of another
kind. The expected counts use each source's own thresholds.

| Leg (nm) | R/G OFF, extracted / model | Expected, extracted / model | B/G ON, extracted / model | Expected, extracted / model |
|---|---|---|---|---|
| 625 to 525 | 4 / 5 | 5.2 / 5.1 | 2 / 1 | 2.0 / 2.0 |
| 525 to 460 | 9 / 8 | 9.1 / 9.0 | 2 / 3 | 2.1 / 2.0 |

The common steps (`records/brightness_625_1n.sp`, `records/brightness_460_1n.sp` at 1 nA, and
`records/common_625_20p.sp`, a 2x step up for 8 ms and back at 20 pA):

| Deck | Requests, 2x | Requests, 10x | Margin, 2x | Margin, 10x |
|---|---|---|---|---|
| 625 nm, 1 nA, extracted | 1 | 2 | 2.11 | 5.21 |
| 625 nm, 1 nA, model | 1 | 2 | 2.17 | 4.69 |
| 460 nm, 1 nA, extracted | 0 | 1 | 1.08 | 2.19 |
| 460 nm, 1 nA, model | 0 | 3 | 1.14 | 3.24 |
| 625 nm, 20 pA, extracted | 2 up, 3 back | | | |
| 625 nm, 20 pA, model | 2 up, 3 back | | | |

The trip levels that the margins divide by agree within 0.6 mV (ON 61.8 to 62.4 mV, OFF 37.7
to 38.6 mV). At 20 pA both sources give R/G ON then R/G OFF on the step up (extracted at 1.038
and 1.267 ms, model at 1.028 and 1.230 ms) and R/G OFF, R/G OFF, R/G ON on the step back.
`make records-pixel` writes every figure of both sources to `build/records/comparison.md`.

## Failures and disagreements

**Common steps fire under the colour splits.** The specification's common-step rows (2x, and
10x as a stretch) are met with all three junctions at 1 nA, but not once a split makes the
currents unequal. On the extracted pixel at 1 nA, a 2x step under the 625 nm split fires R/G
OFF as the light steps back down, and a 10x step fires under both the 625 nm and the 460 nm
split. Under 460 nm the 2x step does not fire, though its margin is 1.08. At 20 pA under the 625 nm
split a 2x step fires five requests. The model agrees on these and adds, from runs that were not
repeated on the pixel, requests on 2x and 10x steps under every split at 20 pA and under 525 nm
at 1 nA. Its counts at 20 pA rest on small differences: a fit whose green dark current was
1.09 pA, against 1.01 pA in this one, gave three requests on the 2x step under 525 nm where this
fit gives one. At 200 nA no step fires, with margins of 0.19 to 0.32. We read the cause as the
receptors' unequal currents: at 625 nm red carries four times green's current, so its receptor
settles about four times faster, and after a common edge the two follower outputs do not cancel
until both have settled. On the pixel at 1 nA the amplifier's kick lasts a few microseconds; at
20 pA the requests come 9 to 467 us after an edge. The pixel is not changed here, and the
case stands as unmet.

**B/G at 50 kHz.** The extracted pixel gives one B/G OFF a cycle and the model one B/G ON. R/G
agrees (one ON a cycle, no OFF). The cause is not traced here. One difference that bears on a
drift at this frequency is that the model's receptor is linear about its settled level, while
the pixel's feedback device is exponential.

**10x step at 460 nm.** The model fires three requests where the pixel fires one, and its margin
is 3.24 against 2.19.

**Colour sweeps at 20 pA.** The model's counts fall short of the expected count by up to 1.6
requests a leg (B/G OFF 1 against 2.6 from 460 to 525 nm). The expected count leaves out the dark
current, which lowers the ratios' change at 20 pA; with the fit's dark current the first leg's
B/G ON is 1.8 rather than 2.0.

**Smaller differences.** At 70 Hz the model gives 8.0 R/G ON a cycle against 8.6, and at 5 kHz
2.6 B/G OFF against 3. In the 1 nA colour sweep one R/G OFF and one B/G ON fall into the other
leg, with equal totals.

## Wafer sort

The wafer_sort bench runs the SystemVerilog sequencer in Icarus, inside ngspice through
d_cosim, against the extracted pixel in the dark. The 100 kHz bench clock, with 10 ns edges, and
the four request lines reach the sequencer through bridges at vdd/2; its TEST, SEL_R, SEL_B,
ACK_RG and ACK_BG reach the pixel through bridges with 10 ns edges and 1 kohm. IBASE is 1 nA and
ISTEP 0.5 nA. The deck prints `pass = 1` only if PASS rose and FAIL never did.

### The pixel as drawn

`signoff sim signoff/caber.toml wafer_sort --corner tt,ss_cold -j 2`, then the same with
`--corner ff_hot`, on the extracted pixel:

| Corner | pass | PASS rose (ms) | R/G ON | R/G OFF | B/G ON | B/G OFF |
|---|---|---|---|---|---|---|
| tt | 1 | 13.46 | 1 at 1.497 ms | 1 at 4.464 ms | 1 at 7.518 ms | 1 at 10.466 ms |
| ss_cold | 1 | 13.46 | 1 at 1.503 ms | 1 at 4.465 ms | 1 at 7.523 ms | 1 at 10.466 ms |
| ff_hot | 1 | 13.46 | 1 at 1.491 ms | 1 at 4.464 ms | 1 at 7.513 ms | 1 at 10.466 ms |

TEST rises at 0.06 ms and both ACK lines are released at 0.46 ms. SEL_R is high from 1.46 to
4.46 ms and SEL_B from 7.46 to 10.46 ms. Each request comes 4 to 63 us into its dwell (an OFF
request 4 to 6 us after its select line falls), ACK answers it 22 to 26 us later at tt and holds
for three clocks, and no other request arrives. tt and ss_cold took 10.1 minutes of CPU
together, run side by side, and ff_hot 4.9 minutes. The plot is the tt run, drawn by
`make wafer-sort` from that run's folder.

![Wafer sort at tt, extracted pixel](plots/wafer_sort.png)

### A wrong pixel

`make wafer-sort-wrong` copies the project to build/wafer_sort_wrong and applies the deliberate
test bug in tests/cases/wafer_sort_wrong_step.patch, in which the red step mirror drains into the
blue output, in the netlist and the layout. It then builds the layout, matches it by LVS with
`signoff extract signoff/caber_drawn.toml caber_pixel`, and runs the wafer_sort bench at tt. The
target succeeds only if that run prints `pass = 0`. It is outside CI.

| Corner | pass | FAIL rose (ms) | Requests |
|---|---|---|---|
| tt | 0 | 1.52 | B/G ON at 1.497 ms, in the red dwell |

netgen reported that the circuits match uniquely, and the whole target took 5.0 minutes of CPU.
The sequencer raised FAIL on the first request of the wrong kind and parked both ACK lines high,
so no further request followed.
