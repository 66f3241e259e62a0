* Caber differencing amplifier loop gain, reset released

* The loop runs from the summing node through the amplifier to its output and back through
* C_F. Two copies of the channel open it at the summing node. In the forward copy a farad
* drives the summing node, so the output gives A. In the feedback copy a farad drives the
* output, so the summing node gives beta with every input load in place. In both, a 1e12 H
* inductor from output to summing node sets the operating point as a reset does, and is
* open at the loop's frequencies. The loop gain is -A beta. Opening at a node rather than in
* a wire leaves out how each half loads the other, so the margin is an estimate.

.include ../cells/caber_channel.sp

* supplies and bias
vamp_vdd AMP_VDD 0 {vdd}
vamp_vbench AMP_VBENCH 0 {vdd}
xamp_bias_front AMP_VBENCH 0 AMP_VB_PRN AMP_VB_CASN AMP_VB_PRP AMP_VB_CASP AMP_VB_SFN AMP_VB_SFP caber_bias_front
xamp_bias_channel AMP_VBENCH 0 AMP_VB_DIFF AMP_VB_CASD AMP_VB_ON AMP_VB_OFF AMP_VB_FILT caber_bias_channel

* receptor output levels at 1 nA
vamp_receptor_p AMP_RECEPTOR_P 0 {vdd-0.97}
vamp_receptor_n AMP_RECEPTOR_N 0 {vdd-0.93}

* forward copy
xamp_follower_p_forward AMP_VDD 0 AMP_RECEPTOR_P AMP_IN_P_FORWARD AMP_VB_SFP caber_follower_p
xamp_follower_n_forward AMP_VDD 0 AMP_RECEPTOR_N AMP_IN_N_FORWARD AMP_VB_SFN caber_follower_n
camp_wire_p_forward AMP_IN_P_FORWARD 0 4f
camp_wire_n_forward AMP_IN_N_FORWARD 0 8f
xamp_other_forward AMP_IN_N_FORWARD 0 sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xamp_forward AMP_VDD 0 AMP_IN_P_FORWARD AMP_IN_N_FORWARD AMP_VB_DIFF AMP_VB_CASD AMP_VB_ON AMP_VB_OFF AMP_VB_FILT 0
+ AMP_ON_FORWARD AMP_OFF_FORWARD caber_channel
lamp_forward xamp_forward.amplifier xamp_forward.summing 1e12
camp_forward AMP_DRIVE_FORWARD xamp_forward.summing 1
vamp_forward AMP_DRIVE_FORWARD 0 dc 0 ac 1

* feedback copy
xamp_follower_p_feedback AMP_VDD 0 AMP_RECEPTOR_P AMP_IN_P_FEEDBACK AMP_VB_SFP caber_follower_p
xamp_follower_n_feedback AMP_VDD 0 AMP_RECEPTOR_N AMP_IN_N_FEEDBACK AMP_VB_SFN caber_follower_n
camp_wire_p_feedback AMP_IN_P_FEEDBACK 0 4f
camp_wire_n_feedback AMP_IN_N_FEEDBACK 0 8f
xamp_other_feedback AMP_IN_N_FEEDBACK 0 sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xamp_feedback AMP_VDD 0 AMP_IN_P_FEEDBACK AMP_IN_N_FEEDBACK AMP_VB_DIFF AMP_VB_CASD AMP_VB_ON AMP_VB_OFF AMP_VB_FILT 0
+ AMP_ON_FEEDBACK AMP_OFF_FEEDBACK caber_channel
lamp_feedback xamp_feedback.amplifier xamp_feedback.summing 1e12
camp_feedback AMP_DRIVE_FEEDBACK xamp_feedback.amplifier 1
vamp_feedback AMP_DRIVE_FEEDBACK 0 dc 0 ac 1

.control
save v(xamp_forward.amplifier) v(xamp_forward.summing) v(xamp_feedback.amplifier) v(xamp_feedback.summing) v(xamp_forward.filtered)
ac dec 20 10 1g
let amp_loop = -v(xamp_forward.amplifier)/v(xamp_forward.summing)*v(xamp_feedback.summing)/v(xamp_feedback.amplifier)
let amp_loop_db = db(amp_loop)
let amp_loop_deg = 180/pi*cph(amp_loop)
meas ac amp_unity when amp_loop_db = 0 fall = last
meas ac amp_phase find amp_loop_deg at = amp_unity
let amplifier_pm_deg = 180 + amp_phase
let amplifier_unity_khz = amp_unity/1000
let amplifier_loop_db = amp_loop_db[0]
echo "amplifier_pm_deg = $&amplifier_pm_deg"
echo "amplifier_unity_khz = $&amplifier_unity_khz"
echo "amplifier_loop_db = $&amplifier_loop_db"

* The filter is a unity-gain follower whose output is its own inverting input, so its loop
* gain is its open-loop gain, H/(1 - H) for its response H from the amplifier output.
let filter_response = v(xamp_forward.filtered)/v(xamp_forward.amplifier)
let filter_loop = filter_response/(1 - filter_response)
let filter_loop_db = db(filter_loop)
let filter_loop_deg = 180/pi*cph(filter_loop)
meas ac filter_unity when filter_loop_db = 0 fall = last
meas ac filter_phase find filter_loop_deg at = filter_unity
let filter_pm_deg = 180 + filter_phase
let filter_unity_hz = filter_unity
let filter_tau_us = 1e6/(2*pi*filter_unity)
echo "filter_pm_deg = $&filter_pm_deg"
echo "filter_unity_hz = $&filter_unity_hz"
echo "filter_tau_us = $&filter_tau_us"
.endc
