* Caber channel: capacitive differencing amplifier, reset switch, shared filter, ON and OFF comparators

.subckt caber_channel_inverter IN OUT VDD VSS length=0.15
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
.ends caber_channel_inverter

.subckt caber_channel VDD VSS IN_P IN_N VB_DIFF VB_CASD VB_ON VB_OFF VB_FILT ACK REQ_ON REQ_OFF

* Capacitor array, cap_mim_m3_1 units of the kit's minimum 2 um x 2 um in a 5 x 10
* common-centroid block (P = C_P, N = C_N, F = C_F) inside a ring of dummies, as drawn.
* Like units touch along an edge and each run of them shares one metal3 bottom plate:
* rows 1, 2, 4 and 5 are a plate each, and row 3 holds two-unit runs with C_F at the
* centre. Rows mirror about row 3, and row 3 about its centre. The top plate (c0, capm
* reached through via3 from metal4) of every active unit is on the summing node, because
* the metal3 bottom plate carries the larger parasitic to the substrate and the wiring below.
*
*   row 1  P P P P P P P P P P
*   row 2  N N N N N N N N N N
*   row 3  P P N N F F N N P P
*   row 4  N N N N N N N N N N
*   row 5  P P P P P P P P P P
*
* C_P and C_N are trimmed by moving a unit's bottom plate between IN_P and IN_N, or by
* taking a ring dummy into either array.

* row 1
xunit_1_01 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_1_02 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_1_03 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_1_04 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_1_05 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_1_06 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_1_07 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_1_08 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_1_09 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_1_10 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* row 2
xunit_2_01 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_2_02 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_2_03 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_2_04 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_2_05 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_2_06 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_2_07 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_2_08 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_2_09 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_2_10 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* row 3, C_F in the centre
xunit_3_01 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_3_02 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_3_03 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_3_04 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_3_05 summing amplifier sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_3_06 summing amplifier sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_3_07 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_3_08 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_3_09 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_3_10 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* row 4
xunit_4_01 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_4_02 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_4_03 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_4_04 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_4_05 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_4_06 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_4_07 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_4_08 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_4_09 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_4_10 summing IN_N sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* row 5
xunit_5_01 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_5_02 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_5_03 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_5_04 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_5_05 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_5_06 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_5_07 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_5_08 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_5_09 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_5_10 summing IN_P sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* dummy ring, both plates on VSS so it loads no signal
xdummy_0_00 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_0_01 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_0_02 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_0_03 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_0_04 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_0_05 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_0_06 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_0_07 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_0_08 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_0_09 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_0_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_0_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_1_00 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_1_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_2_00 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_2_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_3_00 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_3_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_4_00 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_4_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_5_00 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_5_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_6_00 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_6_01 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_6_02 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_6_03 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_6_04 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_6_05 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_6_06 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_6_07 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_6_08 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_6_09 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_6_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdummy_6_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* amplifier
* Input, cascode and load are each two units of the comparators' devices, so a comparator
* is an exact half replica and carries half the amplifier current at the reset point.
xinput_1 amplifier_tap summing VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 a unit for threshold sigma
xinput_2 amplifier_tap summing VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second input unit
xcascode_1 amplifier VB_CASD amplifier_tap VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide and short for a low V_SG
xcascode_2 amplifier VB_CASD amplifier_tap VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second cascode unit
* Each load unit is a self-cascode: a wide, short device on a long one, both gates on the
* line. The long device sets the current and its matching, and the wide one holds its drain
* about U_T ln(129) up, so the output resistance is raised by the upper device's gain.
xload_1 load_1 VB_DIFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 um2, sets the current
xload_upper_1 amplifier VB_DIFF load_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 128 times the lower one
xload_2 load_2 VB_DIFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second load unit
xload_upper_2 amplifier VB_DIFF load_2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second load unit

* reset switch
* Both devices have the same summing-node diffusion, so the N+ leakage out of the node and
* the P+ leakage into it cancel to first order.
xreset_n summing ACK amplifier VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for least charge
xreset_p summing ack_bar amplifier VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xreset_n
xack_inverter ACK ack_bar VDD VSS caber_channel_inverter $ minimum, fast pfet turn-off

* filter
* One slow pole after the sum, which no mismatch between the colour paths can split. A
* transconductor in unity feedback, with four filter line units in its tail (400 pA at the
* default line current), drives the comparators' inputs and its own capacitor, so a common
* step's transit, the difference of two receptor delays, reaches the comparators only as its
* area over tau_f (about 35 us), and a large one only as a slew of about 2 mV/us. While ACK is high a switch ties the filter's output to the amplifier's, so
* both start from the reset level. The transconductor's bias never changes: switching its
* tail up during ACK instead left its mirror and tail nodes 0.2 V to move at picoamps after
* the release, which took the output 32 mV off.
xfilter_input filter_mirror amplifier filter_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 for offset
* The feedback side is wider by 1.15, so the filter settles n U_T ln(1.15), about 5 mV, below
* its input. That cancels most of the amplifier's step at the reset's release in the pixel (1
* to 6 mV over the corners), so the filter's output returns near its reset level.
xfilter_feedback filtered filtered filter_tail VSS sky130_fd_pr__nfet_01v8 w=4.6 l=4 ad=1.33 as=1.33 pd=9.78 ps=9.78 $ 1.15 times xfilter_input
xfilter_mirror_diode filter_mirror filter_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um2 for offset
xfilter_mirror filtered filter_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of the diode
xfilter_tail filter_tail VB_FILT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four filter line units
* Each mirror side also carries a bleed of a quarter of the tail, so the mirror never turns
* off. Without it the mirror's gate rose some 0.3 V whenever the amplifier fell past the
* filter, and after a 10 us ACK it took about 100 us to come back, which moved the filter's
* output by 8 mV after the release.
xfilter_bleed_mirror filter_mirror VB_FILT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one filter line unit
xfilter_bleed_output filtered VB_FILT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair of xfilter_bleed_mirror
xfilter_reset_n filtered ACK amplifier VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for least charge
xfilter_reset_p filtered ack_bar amplifier VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xfilter_reset_n
* The capacitor is a pfet in inversion to VDD, as the comparators' trips are. It is large
* against the mirror's gates, so what the mirror keeps of the last event moves the output by
* under 2 mV after a 10 us ACK; at a quarter of this size with a quarter of the current it
* moved it 8 mV.
xfilter_capacitor VDD filtered VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 0.3 pF

* ON comparator, rests high
xon_input on_tap filtered VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one input unit
xon_cascode on_stage VB_CASD on_tap VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one cascode unit
xon_load on_load VB_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one load unit
xon_load_upper on_stage VB_ON on_load VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one load unit
* The first gate after each comparator is long, to limit its crossbar current while the
* comparator's slow output passes mid-rail.
xon_driver on_stage REQ_ON VDD VSS caber_channel_inverter length=1

* OFF comparator, rests low
xoff_input off_tap filtered VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one input unit
xoff_cascode off_stage VB_CASD off_tap VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one cascode unit
xoff_load off_load VB_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one load unit
xoff_load_upper off_stage VB_OFF off_load VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one load unit
xoff_first off_stage off_bar VDD VSS caber_channel_inverter length=1
xoff_driver off_bar REQ_OFF VDD VSS caber_channel_inverter $ minimum

.ends caber_channel
