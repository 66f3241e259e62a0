# Records

These records run the pixel's Verilog-A model through stimuli that are too long for CI: a swing
of rising frequency, long colour sweeps through the three splits, and common steps of brightness
under each split. Each record is also checked at one or more points on the extracted pixel, with
the same deck run on both. A figure marked *model* comes from model/caber_pixel.va fitted at tt.
A figure marked *extracted* comes from the drawn pixel after Magic's capacitance-only extraction,
simulated at tt (tt process, 1.8 V, 27 C). Nothing here runs in CI.

## Running them

| Command | What it runs | Outputs |
|---|---|---|
| `make records-fit` | `signoff sim signoff/caber.toml model --corner tt --out build/records/fit` | the fit's printed lines, `build/records/fit/spec/model/tt/command.log` |
| `make records-frequency` | `scripts/records.py frequency` on the model | `build/records/frequency/`, `doc/plots/events_frequency.png` |
| `make records-colour` | `scripts/records.py colour` on the model | `build/records/colour/`, `doc/plots/colour_sweep.png` |
| `make records-brightness` | `scripts/records.py brightness` on the model | `build/records/brightness/`, `doc/plots/brightness_steps.png` |
| `make records` | the three records above | |
| `make records-pixel` | each comparison deck by `signoff sim records/caber_records.toml BENCH --corner tt`, then `scripts/records.py compare` | `build/records/pixel/`, `build/records/comparison.md`, both plots redrawn with the pixel's points |

`scripts/records.py` writes each model deck, runs ngspice with one thread and at most two runs at
once, counts requests with `scripts/events.py`, and writes a table (Markdown and CSV) and a plot
for each record. A model deck holds the kit's tt models, the bench parts of `benches/` (bias
lines, photodiodes, readout and the sources of `benches/pixel_bench.inc`) and the model in place
of the pixel, loaded from `build/caber_pixel.osdi`. A comparison deck in `records/` is written by
`scripts/records.py decks`; the model runs the very same file, with its includes made absolute
and the amplifier probes renamed to the model's inner nodes. `records/caber_records.toml` is a
sign-off configuration of its own, with the pixel's cell and SPICE settings and these benches
only, and no rows.

The figures below come from one fit, `signoff sim signoff/caber.toml model --corner tt` on the
model and fit as first committed (d70d5ec). It printed firing_error = 0.0239 and these
thresholds, in ln(ratio), from ramps at 1 nA:

| Threshold | Extracted | Model |
|---|---|---|
| R/G ON | 0.169 | 0.173 |
| R/G OFF | 0.132 | 0.135 |
| B/G ON | 0.168 | 0.172 |
| B/G OFF | 0.132 | 0.134 |

### Definitions

A light level is the mean of the three junction currents, so under a split each junction
carries three times the level times its share. At 1 nA under the 625 nm split, red carries
2.04 nA and green and blue 0.48 nA each.

Between two splits each share moves geometrically (its logarithm is linear in time) and the
three are scaled back to a sum of one. Each ln ratio then moves linearly in time and the level
holds.

The expected count of a leg is its change of ln ratio over the threshold of the kind it moves
toward, taken from the fit's model thresholds above. It leaves out the dark current, which the
fit puts at 1.1 to 1.2 pA a junction and which compresses the ratios at 20 pA.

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

FREQUENCY_TABLE

Below about 30 Hz the counts are set by the thresholds alone: ln(R/G) moves 1.69 from peak to
peak, which gives nine ON and eleven to twelve OFF a cycle, and ln(B/G) half as many. From about
100 Hz each request takes a larger share of the swing, because the ratio keeps moving through
the comparator's delay and the readout's 1 us wait and 10 us ACK, during which the channel is
held in reset. By 5 kHz the R/G requests are a third of the low-frequency count.

![Requests per cycle against frequency](plots/events_frequency.png)

## Colour sweeps

The light moves from the 625 nm split to 525 nm and 460 nm and back, 100 ms a leg, at 20 pA,
1 nA and 200 nA. Each cell gives the model's requests and, in parentheses, the expected count.

COLOUR_TABLE

![Colour sweeps](plots/colour_sweep.png)

## Brightness steps

All three currents step up by 2x, dwell, step back, then do the same with 10x, under each split.
The dwell is 2 ms (5 ms at 20 pA), and the specification expects no request.

BRIGHTNESS_TABLE

![Common steps](plots/brightness_steps.png)

## Comparison with the extracted pixel

Each comparison deck ran on the extracted pixel by `signoff sim records/caber_records.toml BENCH
--corner tt` and on the model. The 70 Hz swing is the CI bench `benches/swing.sp` as it is.

COMPARISON_TABLE

## Failures and disagreements

FAILURES
