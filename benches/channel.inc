* Caber channel bench body, run by channel.sp in the default mode and by channel_dim.sp in the dim mode

.include ../cells/caber_channel.sp
.include ../cells/caber_follower_p.sp
.include ../cells/caber_follower_n.sp
.include bias.inc

* supplies
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
vdd_channel VDD_CHANNEL 0 {vdd}

* bias lines
xbias_front VBENCH 0 VB_PRN VB_CASN VB_PRP VB_CASP VB_SFN VB_SFP caber_bias_front
* The filter line's current per unit sets the mode: 100 pA by default, 10 pA in the dim mode.
.param filter_current=100p
xbias_channel VBENCH 0 VB_DIFF VB_CASD VB_ON VB_OFF VB_FILT caber_bias_channel filter={filter_current}

* schedule, in seconds
.param release=50u hold=10u long=50u settle=100u
.param ramp_on=20.3m ramp_off=23.6m ramp_time=3m ramp_depth=30m
.param step_on=27m step_off=27.5m rearm=200u step_depth=14m stop=27.85m

* The pixel's own followers on its follower lines, driven at their inputs from receptor
* levels at 1 nA. After a long reset the P input ramps down for ON, and after another it
* ramps back up for OFF. Then a fast step of about a 1.5x ratio change, on the P input for
* ON and on the N input for OFF, is followed 200 us later by a reset of the readout's
* length. The followers' recovery from the reset's closing sets the residual, so stand-ins
* at other currents would not show it.
.param gate_p={vdd-0.97} gate_n={vdd-0.93}
vgate_p GATE_P 0 pwl(0 {gate_p}
+ {ramp_on+settle} {gate_p} {ramp_on+settle+ramp_time} {gate_p-ramp_depth}
+ {ramp_off+settle} {gate_p-ramp_depth} {ramp_off+settle+ramp_time} {gate_p}
+ {step_on} {gate_p} {step_on+1u} {gate_p-step_depth})
vgate_n GATE_N 0 pwl(0 {gate_n} {step_off} {gate_n} {step_off+1u} {gate_n+step_depth})
xfollower_p VDD 0 GATE_P IN_P VB_SFP caber_follower_p
xfollower_n VDD 0 GATE_N IN_N VB_SFN caber_follower_n

* follower outputs: the drawn pixel's wiring, and the other channel's 24 units on green
.include wire_loads.inc
cwire_p IN_P 0 {wire_follower_r}
cwire_n IN_N 0 {wire_follower_g}
xother_channel IN_N 0 sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4

* acknowledge through 1 kohm, 10 ns edges, asserted from t = 0
vack ACK_IN 0 pwl(0 {vdd} {release} {vdd} {release+10n} 0
+ {ramp_on-long} 0 {ramp_on-long+10n} {vdd} {ramp_on} {vdd} {ramp_on+10n} 0
+ {ramp_off-long} 0 {ramp_off-long+10n} {vdd} {ramp_off} {vdd} {ramp_off+10n} 0
+ {step_on-settle-long} 0 {step_on-settle-long+10n} {vdd} {step_on-settle} {vdd} {step_on-settle+10n} 0
+ {step_on+rearm-hold} 0 {step_on+rearm-hold+10n} {vdd} {step_on+rearm} {vdd} {step_on+rearm+10n} 0
+ {step_off-settle-long} 0 {step_off-settle-long+10n} {vdd} {step_off-settle} {vdd} {step_off-settle+10n} 0
+ {step_off+rearm-hold} 0 {step_off+rearm-hold+10n} {vdd} {step_off+rearm} {vdd} {step_off+rearm+10n} 0)
rack ACK_IN ACK 1k

* channel under test on its own supply
xdut VDD_CHANNEL 0 IN_P IN_N VB_DIFF VB_CASD VB_ON VB_OFF VB_FILT ACK REQ_ON REQ_OFF caber_channel

* request wires and the readout's input gates
creq_on REQ_ON 0 5f
creq_off REQ_OFF 0 5f
xreadout_on REQ_ON READ_ON VDD 0 caber_channel_inverter
xreadout_off REQ_OFF READ_OFF VDD 0 caber_channel_inverter

* Open-loop copy with the reset released. The inductor holds the summing node at the
* output for DC, as the reset does, and the farad drives the summing node for AC, so the
* output's response at 1 Hz is the DC gain with the comparators on it.
vdd_open VDD_OPEN 0 {vdd}
xopen VDD_OPEN 0 0 0 VB_DIFF VB_CASD VB_ON VB_OFF VB_FILT 0 OPEN_ON OPEN_OFF caber_channel
lopen xopen.amplifier xopen.summing 1e12
copen OPEN_DRIVE xopen.summing 1
vopen OPEN_DRIVE 0 dc 0 ac 1

* times for the measures
.csparam reset_end={release}
.csparam released_at={release+settle}
.csparam drifted_at={release+settle+20m}
.csparam on_reset={ramp_on}
.csparam on_from={ramp_on+settle}
.csparam off_reset={ramp_off}
.csparam off_from={ramp_off+settle}
.csparam on_step={step_on}
.csparam off_step={step_off}
.csparam on_step_reset={step_on-settle}
.csparam off_step_reset={step_off-settle}
.csparam on_rearm={step_on+rearm+settle}
.csparam off_rearm={step_off+rearm+settle}
.csparam half={vdd/2}
.csparam feedback_cap={2*sw_cap_mim_ca*(2+sw_cap_mim_dw*1e6)*(2+sw_cap_mim_dw*1e6)}
.csparam stop_at={stop}

.control
save v(xdut.filtered) v(xdut.amplifier) v(in_p) v(in_n) v(req_on) v(req_off) i(vdd_channel) v(xopen.amplifier) v(xopen.summing)
tran 5u $&stop_at

* Release and drift at the comparators' input, the filter's output. It follows the amplifier
* with tau_f, so its release step is read 100 us after the release and the rest lands in the drift.
meas tran reset_level find v(xdut.filtered) at=$&reset_end
meas tran released find v(xdut.filtered) at=$&released_at
meas tran drifted find v(xdut.filtered) at=$&drifted_at
let release_step_mv = 1000*(released-reset_level)
let drift_mv = 1000*(drifted-released)
echo "release_step_mv = $&release_step_mv"
echo "drift_mv = $&drift_mv"

* the amplifier's own release step and drift
meas tran amplifier_reset find v(xdut.amplifier) at=$&reset_end
meas tran amplifier_released find v(xdut.amplifier) at=$&released_at
meas tran amplifier_drifted find v(xdut.amplifier) at=$&drifted_at
let amplifier_release_mv = 1000*(amplifier_released-amplifier_reset)
echo "amplifier_release_mv = $&amplifier_release_mv"

* The filter's offset, its output less its input once both have settled.
let filter_offset_mv = 1000*(drifted-amplifier_drifted)
echo "filter_offset_mv = $&filter_offset_mv"

* Net leakage into the summing node, which the amplifier integrates on C_F (two units of
* the kit's capacitance at this corner). Positive flows into the node and lowers the output.
let leak_fa = -1e15*feedback_cap*(amplifier_drifted-amplifier_released)/20m
echo "leak_fa = $&leak_fa"

* thresholds, as input steps at IN_P and as output moves from the reset level
meas tran on_start find v(in_p) at=$&on_from
meas tran on_level find v(xdut.filtered) at=$&on_reset
meas tran on_time when v(req_on)=$&half rise=1 from=$&on_from
meas tran on_trip find v(in_p) at=on_time
meas tran on_out find v(xdut.filtered) at=on_time
meas tran off_start find v(in_p) at=$&off_from
meas tran off_level find v(xdut.filtered) at=$&off_reset
meas tran off_time when v(req_off)=$&half rise=1 from=$&off_from
meas tran off_trip find v(in_p) at=off_time
meas tran off_out find v(xdut.filtered) at=off_time
let on_mv = 1000*(on_start-on_trip)
let off_mv = 1000*(off_trip-off_start)
let on_out_mv = 1000*(on_out-on_level)
let off_out_mv = 1000*(off_level-off_out)
echo "on_mv = $&on_mv"
echo "off_mv = $&off_mv"
echo "on_out_mv = $&on_out_mv"
echo "off_out_mv = $&off_out_mv"

* Release step and 20 ms of drift against the threshold they move toward. The OFF threshold
* is set lower than the ON one, because the release step moves the output toward ON.
let offset_mv = release_step_mv+drift_mv
let offset_share_pct = 100*offset_mv/on_out_mv
if offset_mv < 0
  let offset_share_pct = -100*offset_mv/off_out_mv
end
echo "offset_share_pct = $&offset_share_pct"

* Comparator delays: from the output's crossing of the threshold found on the ramp to the
* request, in a fast step.
meas tran on_step_level find v(xdut.filtered) at=$&on_step_reset
meas tran off_step_level find v(xdut.filtered) at=$&off_step_reset
let on_cross = on_step_level+on_out-on_level
let off_cross = off_step_level+off_out-off_level
meas tran on_crossed when v(xdut.filtered)=$&on_cross rise=1 from=$&on_step
meas tran off_crossed when v(xdut.filtered)=$&off_cross fall=1 from=$&off_step
meas tran on_edge when v(req_on)=$&half rise=1 from=$&on_step
meas tran off_edge when v(req_off)=$&half rise=1 from=$&off_step
let delay_on_us = 1e6*(on_edge-on_crossed)
let delay_off_us = 1e6*(off_edge-off_crossed)
echo "delay_on_us = $&delay_on_us"
echo "delay_off_us = $&delay_off_us"

* Residual of the readout's short reset, taken 100 us after its release, against the level
* 100 us after the long reset that came before the step (both hold the release step). The
* share is the larger residual over the nearer threshold.
meas tran on_rested find v(xdut.filtered) at=$&on_step
meas tran off_rested find v(xdut.filtered) at=$&off_step
meas tran on_rearm_level find v(xdut.filtered) at=$&on_rearm
meas tran off_rearm_level find v(xdut.filtered) at=$&off_rearm
let residual_on_mv = 1000*(on_rearm_level-on_rested)
let residual_off_mv = 1000*(off_rearm_level-off_rested)
echo "residual_on_mv = $&residual_on_mv"
echo "residual_off_mv = $&residual_off_mv"
let residual_share = max(abs(residual_on_mv), abs(residual_off_mv))/min(on_out_mv, off_out_mv)
echo "residual_share = $&residual_share"

* idle current after release
meas tran idd avg i(vdd_channel) from=$&released_at to=$&drifted_at
let idd_na = -1e9*idd
echo "idd_na = $&idd_na"

* open-loop gain at the reset point
ac lin 1 1 1
let gain_open = mag(v(xopen.amplifier)/v(xopen.summing))
echo "gain_open = $&gain_open"
.endc

