Caber front-end noise in log ratio, estimated from .noise

* ngspice devices are silent in transient, so this is an estimate from small-signal noise
* analysis at each steady light level. The photocurrent source has no noise of its own, and
* its shot noise, 2qI, is added from the transfer of a unit AC current at each PD node.
* Noise is integrated from 1 Hz to 100 MHz, which includes flicker noise down to 1 Hz.
* The comparators see the change since the last reset, whose noise is up to the square root
* of 2 times this figure once the sample taken at the reset has decorrelated.

.include ../cells/caber_receptor_p.sp
.include ../cells/caber_receptor_p_amplifier.sp
.include ../cells/caber_receptor_p_feedback.sp
.include ../cells/caber_receptor_n.sp
.include ../cells/caber_receptor_n_amplifier.sp
.include ../cells/caber_receptor_n_feedback.sp
.include ../cells/caber_follower_p.sp
.include ../cells/caber_follower_n.sp
.include bias.inc
.include photodiode.inc
.include follower_load.inc

* supplies and bias
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd vpd 0 {vdd}
xbias vbench 0 vb_prn vb_casn vb_prp vb_casp vb_sfn vb_sfp caber_bias_front

* light in nA
vlevel level 0 dc 1
xphotodiode pd_r pd_g pd_b vpd 0 level level level caber_photodiode

* unit AC photocurrent on red and green, for the transfer to each follower
iprobe_r vpd pd_r dc 0 ac 1
iprobe_g pd_g 0 dc 0 ac 1

* front ends with the pixel's wire loads and the channels' input capacitors
xreceptor_r vdd 0 pd_r receptor_r vb_prp vb_casp caber_receptor_p
xreceptor_g vdd 0 pd_g receptor_g vb_prn vb_casn caber_receptor_n
xreceptor_b vdd 0 pd_b receptor_b vb_prp vb_casp caber_receptor_p
xfollower_r vdd 0 receptor_r follower_r vb_sfp caber_follower_p
xfollower_g vdd 0 receptor_g follower_g vb_sfn caber_follower_n
xfollower_b vdd 0 receptor_b follower_b vb_sfp caber_follower_p
.include wire_loads.inc
xwires pd_r receptor_r follower_r pd_g receptor_g follower_g pd_b receptor_b follower_b caber_front_wires
xload_r follower_r 0 caber_load_24
xload_g follower_g 0 caber_load_48
xload_b follower_b 0 caber_load_24

.control
set noaskquit
foreach light 0.02 1 200
  alter vlevel dc = $light

  * device noise at each follower output
  noise v(follower_r) iprobe_r dec 20 1 100meg
  set devices_r = $&onoise_total
  noise v(follower_g) iprobe_g dec 20 1 100meg
  set devices_g = $&onoise_total

  * photocurrent shot noise and the path gains, from one AC run
  ac dec 20 1 100meg
  let current = $light*1e-9
  let shot_density = 2*1.602176634e-19*current
  let shot_r = integ(shot_density*mag(v(follower_r))^2)
  let shot_g = integ(shot_density*mag(v(follower_g))^2)
  let gain_r = mag(v(follower_r)[0])*current
  let gain_g = mag(v(follower_g)[0])*current
  let noise_r = sqrt($devices_r^2 + shot_r[length(shot_r)-1])
  let noise_g = sqrt($devices_g^2 + shot_g[length(shot_g)-1])
  let noise_r_uv = 1e6*noise_r
  let noise_g_uv = 1e6*noise_g
  let ln_rms = sqrt((noise_r/gain_r)^2 + (noise_g/gain_g)^2)
  echo "light $light nA"
  echo "noise_r_uv = $&noise_r_uv"
  echo "noise_g_uv = $&noise_g_uv"
  echo "ln_rms = $&ln_rms"
end
.endc

.end
