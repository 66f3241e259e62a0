# Wafer sort records

The wafer_sort bench runs the SystemVerilog sequencer in Icarus, inside ngspice through
d_cosim, against the extracted transistor pixel in the dark. A 100 kHz bench clock with 10 ns
edges and the four request lines reach the sequencer through bridges at vdd/2, and its TEST,
SEL_R, SEL_B, ACK_RG and ACK_BG reach the pixel through bridges with 10 ns edges and 1 kohm.
IBASE is 1 nA and ISTEP 0.5 nA. The deck prints `pass = 1` only if PASS rose and FAIL never did.

## The pixel as drawn

`signoff sim signoff/caber.toml wafer_sort --corner tt,ss_cold -j 2`, then the same with
`--corner ff_hot`, on the extracted pixel:

| Corner | pass | PASS rose (ms) | R/G ON | R/G OFF | B/G ON | B/G OFF |
|---|---|---|---|---|---|---|
| tt | 1 | 13.46 | 1 at 1.497 ms | 1 at 4.464 ms | 1 at 7.518 ms | 1 at 10.466 ms |
| ss_cold | 1 | 13.46 | 1 at 1.503 ms | 1 at 4.465 ms | 1 at 7.523 ms | 1 at 10.466 ms |
| ff_hot | 1 | 13.46 | 1 at 1.491 ms | 1 at 4.464 ms | 1 at 7.513 ms | 1 at 10.466 ms |

TEST rises at 0.06 ms, both ACK lines are released at 0.46 ms, SEL_R is high from 1.46 to
4.46 ms and SEL_B from 7.46 to 10.46 ms. Each request comes 4 to 63 us into its dwell (the OFF
requests 4 to 6 us after the select line falls), ACK answers it 22 to 26 us later at tt and holds for
three clocks, and no other request arrives in the run. The runs took 10.1 minutes of CPU for
tt and ss_cold together, with both on the machine at once, and 4.9 minutes for ff_hot. The
figure in doc/plots/wafer_sort.png is the tt run, drawn by the plotting step of
`make wafer-sort` from that run's folder.

## A wrong pixel

`make wafer-sort-wrong` copies the project to build/wafer_sort_wrong, applies the deliberate
test bug in tests/cases/wafer_sort_wrong_step.patch (the red step mirror drains into the blue
output, in the netlist and the layout), builds the layout, matches it by LVS with
`signoff extract signoff/caber_drawn.toml caber_pixel`, and runs the wafer_sort bench at tt.
The target succeeds only if that run prints `pass = 0`. It is outside CI.

| Corner | pass | FAIL rose (ms) | Requests |
|---|---|---|---|
| tt | 0 | 1.52 | B/G ON at 1.497 ms, in the red dwell |

netgen reported that the circuits match uniquely, and the whole target took 5.0 minutes of
CPU. The sequencer raised FAIL on the first request of the wrong kind and parked both ACK lines
high, so no further request followed.
