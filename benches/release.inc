* Amplifier output of each channel: step at reset release, and drift over the steady window
* that runs from the release to the first light step at t_r. Positive is toward ON.

.csparam release_hold={hold}
.csparam release_end={t_r}

.control
let release_before = release_hold - 1u
let release_after = release_hold + 20u
let release_last = release_end - 1u
meas tran rg_reset find v(xdut.xchannel_rg.amplifier) at=$&release_before
meas tran rg_released find v(xdut.xchannel_rg.amplifier) at=$&release_after
meas tran rg_drifted find v(xdut.xchannel_rg.amplifier) at=$&release_last
meas tran bg_reset find v(xdut.xchannel_bg.amplifier) at=$&release_before
meas tran bg_released find v(xdut.xchannel_bg.amplifier) at=$&release_after
meas tran bg_drifted find v(xdut.xchannel_bg.amplifier) at=$&release_last
let release_step_rg_mv = 1000*(rg_released - rg_reset)
let release_step_bg_mv = 1000*(bg_released - bg_reset)
let drift_rg_mv = 1000*(rg_drifted - rg_released)
let drift_bg_mv = 1000*(bg_drifted - bg_released)
echo "release_step_rg_mv = $&release_step_rg_mv"
echo "release_step_bg_mv = $&release_step_bg_mv"
echo "drift_rg_mv = $&drift_rg_mv"
echo "drift_bg_mv = $&drift_bg_mv"
.endc
