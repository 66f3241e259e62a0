# Wafer-sort sequencer

The sequencer (rtl/caber_sequencer.sv) is the tester's logic for sorting Caber pixels in the
dark. It raises TEST, which makes the injector mirror IBASE into all three junctions, and holds
both ACK lines high while the pixel starts up. It then releases ACK and requires a quiet window.
After that it raises SEL_R for a dwell, so that ISTEP is added to red and R/G ON must fire, drops
it for a dwell (R/G OFF), and does the same with SEL_B (B/G ON, then B/G OFF). Each dwell accepts
one to three requests of its own kind, each answered with an ACK, and then must stay quiet. PASS
rises after the fourth dwell. FAIL rises at the first fault and stops the sort. Either verdict
holds until the next reset.

The module is synthesisable SystemVerilog with one clock. Every output comes straight from a
flop. The requests pass two-flop synchronisers, and the reset asserts at once and is released
through two flops.

## Ports

| Port | Direction | Use |
|---|---|---|
| clock | input | 100 kHz at wafer sort (10 us a clock) |
| reset_n | input | asynchronous assert, active low; released on the second clock edge |
| request_on_rg, request_off_rg, request_on_bg, request_off_bg | input | the pixel's requests, asynchronous |
| test | output | TEST |
| select_red, select_blue | output | SEL_R, SEL_B |
| ack_rg, ack_bg | output | ACK of each channel |
| pass, fail | output | verdict |

In reset, ACK_RG and ACK_BG are high and every other output is low. We hold the ACK lines high
whenever no sort runs (in reset, during the start-up hold and after the verdict), so the channels'
amplifiers stay reset and their summing nodes have a DC path at ngspice's operating point.
TEST and both SEL lines fall with the verdict. A bench should hold reset_n low across at least
two clock edges. A simulator that starts with reset_n already low may see no falling edge, and
the flops are then cleared by the clock edges in reset.

## Timing

Parameters count clocks. The defaults are for the 100 kHz wafer-sort clock and match the test
mode bench (benches/test_mode.sp).

| Parameter | Default | Time | Use |
|---|---|---|---|
| SETTLE | 80 | 800 us | start-up hold, TEST high and both ACK high |
| QUIET | 100 | 1 ms | quiet window after the hold, and the last part of each dwell |
| DWELL | 300 | 3 ms | each of the four dwells |
| ACK_MINIMUM | 1 | 10 us | least time ACK stays high |
| ACK_TIMEOUT | 8 | 80 us | a request still high this long after its ACK fails the sort |
| REQUESTS_MAXIMUM | 3 | | requests accepted in one dwell |

The hold of 800 us comes from the test_start bench, in which TEST's rise on the dark extracted
pixel settles in 246 us at ss_cold, 203 us at tt and 185 us at ff_hot (the sign-off run of
`.ci/run` on commit 9c6c843; a redraw before it gave 292 us at ss_cold). The test_settle row holds that start-up to half the hold.
The hold was 400 us while the start-up took 177 us; the straightened receptors' larger feedback
devices and the redrawn front ends' wiring made the start-up from the dark slower, and the hold
grew with it. It stays above the 200 us floor that the design review's finding on the settle
time sets.

| Event | Time after TEST rises |
|---|---|
| ACK released, quiet window starts | 0.8 ms |
| SEL_R rises, R/G ON dwell | 1.8 ms |
| SEL_R falls, R/G OFF dwell | 4.8 ms |
| SEL_B rises, B/G ON dwell | 7.8 ms |
| SEL_B falls, B/G OFF dwell | 10.8 ms |
| PASS | 13.8 ms |

TEST rises on the third clock edge after reset is released, so the whole sort takes 13.83 ms at
most, inside the 20 ms that the wafer-sort bench allows. A request must be seen by the logic in
the first 2 ms of its dwell (DWELL less QUIET). Because of the synchronisers that means a raw
request up to 1.98 ms into the dwell.

FAIL rises on any of these:

| Fault | When it is seen |
|---|---|
| any request in the quiet window after the hold | at once |
| a request of another kind (or the other channel) in a dwell | at once |
| a fourth request in a dwell | at once |
| a request of the dwell's kind in the last QUIET clocks of the dwell | at once |
| no request of the dwell's kind | at the dwell's end |
| a request still high ACK_TIMEOUT clocks after its ACK rose | then |

## Handshake

The pixel's request stays high until ACK resets its channel, and the logic sees the request two
clocks late through the synchroniser. An ACK that fell after a fixed time and was followed by a
fresh look at the synchronised request would count the same request twice. The sequencer
therefore uses a four-phase handshake. It raises ACK on a synchronised request, holds it for at
least one clock and until the synchronised request reads low, and only then drops it. For a pixel
that clears its request at once this gives an ACK of three clocks (30 us), and the next request can
be seen on the clock after ACK falls.

The ACK is at least 10 us long, not the 2 us of the first plan. One clock at 100 kHz is 10 us
anyway, and the length matters to the pixel. Closing the reset kicks the followers' outputs,
which recover with time constants near 1.7 us. With the bench readout, a 2 us ACK left up to 0.43
of the nearer threshold on the channel and a 10 us ACK left 0.02 (the channel residual row).

## Verification

The testbench (tb/caber_sequencer_tb.sv) runs the sequencer against a behavioural pixel
(tb/caber_pixel_behaviour.sv) that watches TEST, SEL and ACK and answers each dwell with the
requests that a case plans, at times that fall between clock edges. For every case the bench checks
the verdict, the time at which it comes (in which window or dwell), that the sort ends within
20 ms and that the verdict then holds with the outputs parked. Throughout the sort it checks that
ACK rises only on a request of its channel (outside the hold), lasts at least a clock and falls
only after the request has fallen, that the start-up hold lasts exactly SETTLE clocks, that the SEL
edges come in order on their clocks with TEST high, that TEST stays high until the verdict, and, in
passing cases, that there is exactly one ACK for each request. Every mismatch counts.

| Case | Expected |
|---|---|
| one request in each dwell | PASS |
| two requests in each dwell | PASS |
| three requests in each dwell | PASS |
| each request 1.975 ms into its dwell, the last that the window accepts | PASS |
| two requests a dwell, each released 40 us after its ACK | PASS |
| reset 5.3 ms into a sort, then a whole sort | PASS |
| first request of dwell 1 at 1.985 ms, after the window | FAIL in dwell 1 |
| second request of dwell 2 after the window | FAIL in dwell 2 |
| four requests in dwell 0 | FAIL in dwell 0 |
| no request in dwell 2 | FAIL at the end of dwell 2 |
| R/G OFF in the R/G ON dwell | FAIL in dwell 0 |
| B/G ON in the R/G OFF dwell | FAIL in dwell 1 |
| B/G OFF in the B/G ON dwell | FAIL in dwell 2 |
| R/G ON in the B/G OFF dwell | FAIL in dwell 3 |
| a request 500 us into the quiet window | FAIL in the quiet window |
| a request released 100 us after its ACK | FAIL in dwell 1 |
| a request that never falls, in dwell 3 | FAIL in dwell 3 |

The reset test (tb/caber_sequencer_reset_tb.sv) drives every input to a known level. It asserts
reset with the clock stopped, so that only the asynchronous path can clear the flops, then clocks
three times in reset, releases reset between two edges and clocks 60 times more. At each of these
62 points it counts output bits that are X or Z.

`make sequencer` builds both with Icarus (iverilog -g2012) into build/sequencer, and the
command bench `sequencer` runs them. `signoff sim signoff/caber.toml sequencer` gave
failures = 0 and reset_unknowns = 0 (RTL, Icarus 13).

The planted fault tests/faults/fixed_ack_pulse.patch makes the ACK a fixed two-clock pulse that
does not wait for the request to fall. Applied to a copy of the project and rebuilt with
`make sequencer`, the same bench gave failures = 11: a request released 40 us after its ACK was
counted twice, and ACK fell with requests still high. This run was made by hand in a patched
copy. The sign-off's fault check, which does the same, was not run here.

## Flow

flow/run.sh runs the stock OpenROAD flow scripts (`make -f $FLOW_HOME/Makefile` with
flow/config.mk) on the same RTL for sky130hd, in a work folder under build/ or the sign-off's
run folder. The clock is 20 ns. Inputs and outputs have 20 % of the period as their external
delay, with 0 ns as the minimum, and the SDC sets a derate of 0.95 early and 1.05 late. The flow
repairs both corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with 0.2 ns of setup
margin and 0.1 ns of hold margin. Timing repair after the clock tree runs from POST_CTS_TCL,
after the SDC is read again with the clock propagated, in place of the flow's own repair.
The tie cell (conb_1) is padded by a site on each side at every legalisation, because next to some
cells it breaks npc.2 in the GDS.

The script reads the router's DRC count and antenna-violating nets from the routing step's
metrics (checked against the DRC report), the markers of the flow's KLayout DRC run on the final
GDS, and the worst setup and hold slack at each corner, which flow/slack.tcl writes after the
flow's final extraction. It prints `violations` (the sum of the three counts) and `slack_ns` (the
worst of the four slacks), each part on a further line, and fails if a report is missing or
cannot be read.

`signoff sim signoff/caber.toml flow` (routed layout, the flow's own extraction):

| Figure | Value |
|---|---|
| router DRC errors | 0 |
| antenna-violating nets | 0 |
| KLayout DRC markers on the GDS | 0 |
| setup slack, slow | 13.796 ns |
| hold slack, slow | 0.212 ns |
| setup slack, fast | 15.258 ns |
| hold slack, fast | 0.107 ns |
| die | 85.5 um × 85.5 um |
| standard cells, fill and taps aside | 214, 44 of them flops |

Each run took 2.5 to 3 minutes on two cores (about 4 CPU-minutes). Both corners are timed on the one extraction that the flow
makes. The stock KLayout deck has no npc.2 rule, so the tie cell's padding is not checked by it.
