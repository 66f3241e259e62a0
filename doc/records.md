# Records

These records run the pixel's Verilog-A model through stimuli that are too long for CI: a swing
of rising frequency, long colour sweeps through the three splits, and common steps of brightness
under each split. Each record is also checked on the pixel, with the same deck run on both: the
swing and the colour sweep at a few points, and the brightness steps at every split and level.
The last section gives the wafer sort, the sequencer against the extracted pixel. A figure
marked *model* comes from model/caber_pixel.va fitted at tt. A figure marked *schematic* comes
from the pixel's transistor schematic, and one marked *extracted* from the drawn pixel after
Magic's capacitance-only extraction, each simulated at tt (tt process, 1.8 V, 27 C) unless a
corner is named. Of all this, only the wafer_sort bench runs in CI, as a sign-off row.

## Running them

| Command | What it runs | Outputs |
|---|---|---|
| `make records-fit` | `signoff sim signoff/caber.toml model --corner tt --out build/records/fit` | the fit's printed lines, `build/records/fit/spec/model/tt/command.log` |
| `make records-frequency` | `scripts/records.py frequency` on the model | `build/records/frequency/`, `doc/plots/events_frequency.png` |
| `make records-colour` | `scripts/records.py colour` on the model | `build/records/colour/`, `doc/plots/colour_sweep.png` |
| `make records-brightness` | `scripts/records.py brightness` on the model | `build/records/brightness/`, `doc/plots/brightness_steps.png` |
| `make records` | the three records above | |
| `make records-pixel` | each comparison deck by `signoff sim records/caber_records.toml BENCH --corner tt`, then `scripts/records.py compare` | `build/records/pixel/`, `build/records/comparison.md`, the frequency and brightness plots redrawn with the pixel's points |
| `make records records-pixel PIXEL=schematic` | the same, with the fit and the comparison decks on the schematic (`--schematic`) | as above |
| `make wafer-sort` | `signoff sim signoff/caber.toml wafer_sort --corner tt` on the extracted pixel, then `scripts/plot_wafer_sort.py` | `doc/plots/wafer_sort.png` |
| `make wafer-sort-wrong` | the wafer_sort bench at tt on a copy of the project with a deliberate test bug | `build/wafer_sort_wrong/` |

`scripts/records.py` writes each model deck, runs ngspice with one thread and at most two runs at
once, counts requests with `scripts/events.py`, and writes a table (Markdown and CSV) and a plot
for each record. A model deck holds the kit's tt models, the bench parts of `benches/` (bias
lines, photodiodes, readout and the sources of `benches/pixel_bench.inc`) and the model in place
of the pixel, loaded from `build/caber_pixel.osdi`. A comparison deck in `records/` is written by
`scripts/records.py decks`; the model runs the very same file, with its includes made absolute
and the comparators' input probes (the filters' outputs) renamed to the model's inner nodes.
`records/caber_records.toml` is a sign-off configuration of its own, with the pixel's cell and
SPICE settings and these benches only, and no rows.

The model figures below come from one fit on the schematic, `make records PIXEL=schematic
JOBS=2` (its fit is `signoff sim signoff/caber.toml model --corner tt --schematic --out
build/records/fit`), with the model and fit of commit d7ff90a: the filter that slews and the
receptor law toward strong inversion. The layout with the filter was not yet in this tree when
these were run, so the pixel's side of every comparison is the schematic, run by
the loop of `make records-pixel PIXEL=schematic` and then `python3 scripts/records.py compare
--out build/records --fit build/records/fit/spec/model/tt/command.log --plots doc/plots --source
schematic`. None of the comparisons was repeated on the extracted pixel. The fit printed
firing_error = 0.0152 and these thresholds, in ln(ratio), from the comparison ramps at 1 nA,
which move red and blue in opposite directions:

| Threshold | Schematic | Model |
|---|---|---|
| R/G ON | 0.181 | 0.178 |
| R/G OFF | 0.168 | 0.166 |
| B/G ON | 0.181 | 0.179 |
| B/G OFF | 0.169 | 0.167 |

### Definitions

A light level is the mean of the three junction currents, so under a split each junction
carries three times the level times its share. At 1 nA under the 625 nm split, red carries
2.04 nA and green and blue 0.48 nA each.

Between two splits each share moves geometrically (its logarithm is linear in time) and the
three are scaled back to a sum of one. Each ln ratio then moves linearly in time and the level
holds.

The expected count of a leg is its change of ln ratio over the threshold of the kind it moves
toward, taken from the fit's model thresholds above. It leaves out the dark current, which
compresses the ratios at 20 pA.

The margin of a common step is the comparators' input's largest move from its level just before
the release, over the stepped window, divided by the nearer of its two trip levels, for the
worse channel. The comparators' input is the channel filter's output. The trip levels come from
ramps of both ratios at the end of the same run, each from a forced reset (100 per second, or
20 per second at 20 pA). The model exposes its filter outputs as inner nodes, so both sources
give this figure. After a request the readout resets the channel, so a margin above 1 also
holds the comparator's delay and says little more than that the step fired.

## Requests against swing frequency

Red and green swing ±40 % about 1 nA, out of phase, with blue at 1 nA (the specification's swing).
Each run releases ACK at 0.5 ms and starts the swing there, skips one cycle (or 0.2 ms, whichever
is longer), and counts the next two cycles below 10 Hz, three up to 1 kHz, and five above.
Figures are *model*, from `make records-frequency` within the run above.

| Frequency (Hz) | Cycles | R/G ON | R/G OFF | B/G ON | B/G OFF | Fewest R/G ON, OFF in a cycle |
|---|---|---|---|---|---|---|
| 1 | 2 | 9 | 9.5 | 4 | 4 | 9, 9 |
| 3 | 2 | 9 | 9.5 | 4 | 4 | 9, 9 |
| 10 | 3 | 8.67 | 9.33 | 4 | 4.33 | 8, 9 |
| 30 | 3 | 8.33 | 9 | 3.67 | 4 | 8, 9 |
| 70 | 3 | 7.67 | 8.33 | 3.67 | 4 | 7, 8 |
| 200 | 3 | 7 | 7.67 | 3.33 | 3.67 | 7, 7 |
| 500 | 3 | 5.33 | 6 | 3 | 3.33 | 5, 6 |
| 1000 | 5 | 4.2 | 4.6 | 2.4 | 2.6 | 3, 4 |
| 2000 | 5 | 3 | 3 | 2 | 2 | 3, 3 |
| 3000 | 5 | 2 | 2 | 2 | 2 | 2, 2 |
| 5000 | 5 | 1.8 | 1.6 | 1 | 1 | 1, 1 |
| 10000 | 5 | 1 | 1 | 1 | 1 | 1, 1 |
| 20000 | 5 | 1 | 0 | 0 | 0 | 1, 0 |
| 50000 | 5 | 0 | 0 | 0 | 0 | 0, 0 |
| 100000 | 5 | 0 | 0 | 0 | 0 | 0, 0 |

At low frequency ln(R/G) moves 1.69 from peak to peak, which over the model's thresholds is 9.5
ON and 10.2 OFF, and the model gives 9 and 9.5. A half cycle gives up to one request fewer,
because the comparators' input is part of the way toward the other trip when the ratio turns.
ln(B/G) moves half as far. From about 30 Hz each request takes a larger share of the swing,
because the ratio keeps moving through the filter's 27 us, the comparator's delay and the
readout's 1 us wait and 10 us ACK, during which the channel is held in reset. By 2 kHz the
requests are a third of the low-frequency count, at 10 kHz one of each kind a cycle remains, at
20 kHz one R/G ON, and from 50 kHz none: the filter slews at 1.8 to 2.8 mV/us, so in a 10 us
half cycle its output moves less than half of a trip level.

![Requests per cycle against frequency](plots/events_frequency.png)

## Colour sweeps

The light moves from the 625 nm split to 525 nm and 460 nm and back, 100 ms a leg, at 20 pA,
1 nA and 200 nA. Each cell gives the model's requests and, in parentheses, the expected count.
Figures are *model*, from `make records-colour` within the run above.

| Level | Leg (nm) | R/G ON | R/G OFF | B/G ON | B/G OFF |
|---|---|---|---|---|---|
| 20 pA | steady 625 | 0 | 0 | 0 | 0 |
| 20 pA | 625 to 525 | 0 | 4 (4.2) | 1 (1.9) | 0 |
| 20 pA | 525 to 460 | 0 | 7 (7.3) | 2 (2.0) | 0 |
| 20 pA | 460 to 525 | 6 (6.8) | 0 | 0 | 1 (2.1) |
| 20 pA | 525 to 625 | 4 (3.9) | 0 | 0 | 2 (2.1) |
| 1 nA | steady 625 | 0 | 0 | 0 | 0 |
| 1 nA | 625 to 525 | 0 | 4 (4.2) | 1 (1.9) | 0 |
| 1 nA | 525 to 460 | 0 | 7 (7.3) | 2 (2.0) | 0 |
| 1 nA | 460 to 525 | 6 (6.8) | 0 | 0 | 1 (2.1) |
| 1 nA | 525 to 625 | 4 (3.9) | 0 | 0 | 2 (2.1) |
| 200 nA | steady 625 | 0 | 0 | 0 | 0 |
| 200 nA | 625 to 525 | 0 | 4 (4.2) | 2 (1.9) | 0 |
| 200 nA | 525 to 460 | 0 | 8 (7.3) | 2 (2.0) | 0 |
| 200 nA | 460 to 525 | 6 (6.8) | 0 | 0 | 1 (2.1) |
| 200 nA | 525 to 625 | 5 (3.9) | 0 | 0 | 3 (2.1) |

At 200 nA the receptors' slopes are steeper than at 1 nA (the law toward strong inversion), so a
leg moves each channel further than its 1 nA threshold assumes, and some legs give one request
more than expected.

![Colour sweeps](plots/colour_sweep.png)

## Brightness steps

All three currents step up by 2x, dwell, step back, then do the same with 10x, under each split.
The dwell is 2 ms (5 ms at 20 pA), and the specification expects no request. Each deck ran on
the model (`make records-brightness` within the run above, `compare_brightness_*` runs) and on
the schematic (`signoff sim records/caber_records.toml brightness_SPLIT_LEVEL --corner tt -j 1
--schematic`). Each cell gives schematic / model.

| Split (nm) | Level | Requests, 2x | Requests, 10x | Margin, 2x | Margin, 10x |
|---|---|---|---|---|---|
| 625 | 20 pA | 4 / 4 | 7 / 8 | 1.39 / 1.34 | 2.49 / 1.56 |
| 625 | 1 nA | 0 / 0 | 0 / 0 | 0.29 / 0.30 | 0.39 / 0.38 |
| 625 | 200 nA | 0 / 0 | 2 / 2 | 0.38 / 0.47 | 1.37 / 1.39 |
| 525 | 20 pA | 4 / 4 | 9 / 11 | 1.22 / 1.18 | 1.94 / 1.46 |
| 525 | 1 nA | 0 / 0 | 0 / 0 | 0.19 / 0.21 | 0.34 / 0.39 |
| 525 | 200 nA | 0 / 0 | 2 / 2 | 0.18 / 0.23 | 1.15 / 1.16 |
| 460 | 20 pA | 3 / 2 | 9 / 7 | 1.19 / 1.11 | 1.79 / 1.38 |
| 460 | 1 nA | 0 / 0 | 0 / 0 | 0.16 / 0.18 | 0.28 / 0.34 |
| 460 | 200 nA | 0 / 0 | 2 / 2 | 0.19 / 0.20 | 1.19 / 1.13 |

At 1 nA neither source fires under any split, and the margins agree within 0.06. At 200 nA the
10x step fires once up and once back under every split on both sources: under 625 nm the
schematic's R/G input sits 21 mV above its reset level through the 2x dwell, a level shift and
not a kick, because red at 0.4 to 0.8 uA is further toward strong inversion than green at 0.1
to 0.2 uA and its path's slope is steeper. At 20 pA both sources fire on both steps under every
split: the receptors' poles (about 120 us) are slow against the filter's 27 us, so the
difference of two receptor delays passes the filter. The records run the filter line at its
default 100 pA a unit; the dim mode, which the colour_125p bench uses at these currents, is not
run here. The model's counts at 20 pA are within two of the schematic's, and its 10x margins
lower (1.38 to 1.56 against 1.79 to 2.49), which after a request says only that the pixel's
input overshoots further while the comparator switches.

![Common steps](plots/brightness_steps.png)

## Comparison with the schematic

Each comparison deck ran on the schematic by `signoff sim records/caber_records.toml BENCH
--corner tt -j 1 --schematic` and on the model. The 70 Hz swing is the CI bench
`benches/swing.sp` as it is. The swing at three frequencies, requests per cycle:

| Deck | Frequency | R/G ON, schematic / model | R/G OFF | B/G ON | B/G OFF |
|---|---|---|---|---|---|
| `benches/swing.sp` | 70 Hz | 8.2 / 7.6 | 8.6 / 8.4 | 3.6 / 3.8 | 3.8 / 4 |
| `records/swing_fast.sp` | 5 kHz | 1.6 / 1.8 | 1.4 / 1.6 | 1 / 1 | 1 / 1 |
| `records/swing_50k.sp` | 50 kHz | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

The colour sweep `records/colour_1n.sp` runs 625 to 525 to 460 nm at 1 nA, 7 ms a leg. Neither
source fires in the 0.5 ms of steady light before it, and neither gives a request of another
kind.

| Leg (nm) | R/G OFF, schematic / model | B/G ON, schematic / model | Expected (model thresholds) |
|---|---|---|---|
| 625 to 525 | 3 / 4 | 1 / 1 | 4.2 and 1.9 |
| 525 to 460 | 7 / 7 | 2 / 2 | 7.3 and 2.0 |

`records/common_625_20p.sp`, a 2x step up for 8 ms and back at 20 pA under the 625 nm split,
gives 2 requests up and 2 back on both sources. The brightness decks are in the table above;
their trip levels agree within 0.6 mV (ON 59.7 to 61.3 mV, OFF 54.9 to 55.2 mV).
`build/records/comparison.md` lists every figure of both sources. The schematic's runs took 5 to
66 s each (the 70 Hz swing the longest), the model's records about 13 minutes on two cores,
the fit included.

## Failures and disagreements

**Common steps fire at 20 pA and at 200 nA.** The specification's common-step rows under the
splits are at 3 nA and 140 nA in all (the colour_3n and colour_140n benches, not run here); these
records stay silent at 1 nA a junction under every split. At 20 pA, with the filter at its default current, 2x and 10x steps fire under every
split on the schematic and on the model; the dim mode is the design's answer there and is not
run in these records. At 200 nA (0.1 to 0.4 uA a junction under the splits, and ten times that
at the 10x step) the 10x step fires once each way, from the receptors' slopes rising toward
strong inversion by different amounts at unequal currents. Nothing is changed in the pixel
here; the cases stand as records.

**Model filter was linear.** The first model with the filter had a linear pole, and on the 10x
step at 1 nA under the 625 nm split it fired once with a margin of 1.27. The filter now slews
as the pixel's does (doc/failures.md has the note).

**Model receptor was logarithmic at every current.** With a constant slope the model stayed
silent at 200 nA (10x margins 0.10) where the schematic fires twice. The receptor law now
steepens toward strong inversion, fitted from the 200 nA front-end step, and the model fires
as the schematic does, with 10x margins within 0.06 of it.

**Colour sweep at 1 nA.** From 625 to 525 nm the schematic gives 3 R/G OFF and the model 4,
against 4.2 expected.

**Smaller differences.** At 70 Hz the model gives 7.6 R/G ON a cycle against 8.2. At 460 nm and
1 nA the model's R/G margins are about twice the schematic's (0.13 and 0.34 against 0.07 and
0.16), though the worse channel, B/G, agrees within 0.06.

## Wafer sort

The wafer_sort bench runs the SystemVerilog sequencer in Icarus, inside ngspice through
d_cosim, against the extracted pixel in the dark. The 100 kHz bench clock, with 10 ns edges, and
the four request lines reach the sequencer through bridges at vdd/2; its TEST, SEL_R, SEL_B,
ACK_RG and ACK_BG reach the pixel through bridges with 10 ns edges and 1 kohm. IBASE is 1 nA and
ISTEP 0.5 nA. The deck prints `pass = 1` only if PASS rose and FAIL never did.

### The pixel as drawn

The sign-off run of `.ci/run` on a clean clone of commit 9c6c843 (the wafer_sort bench at each
corner, on the extracted pixel with the filter, the sequencer holding ACK for 800 us):

| Corner | pass | PASS rose (ms) | R/G ON | R/G OFF | B/G ON | B/G OFF |
|---|---|---|---|---|---|---|
| tt | 1 | 13.86 | 1 at 1.967 ms | 1 at 4.927 ms | 1 at 7.987 ms | 1 at 10.917 ms |
| ss_cold | 1 | 13.86 | 1 at 1.977 ms | 1 at 4.926 ms | 1 at 7.997 ms | 1 at 10.915 ms |
| ff_hot | 1 | 13.86 | 1 at 1.961 ms | 1 at 4.923 ms | 1 at 7.982 ms | 1 at 10.921 ms |

TEST rises at 0.06 ms and both ACK lines are released at 0.86 ms. SEL_R is high from 1.86 to
4.86 ms and SEL_B from 7.86 to 10.86 ms. Each request comes 55 to 137 us into its dwell, and no
other request arrives. The plot is the tt run, drawn by `make wafer-sort`.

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
