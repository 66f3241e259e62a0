Caber receptor loop gain, both types, 20 pA to 200 nA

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
vlevel level 0 dc 1
xphotodiode pd_r pd_g pd_b vpd 0 level level level caber_photodiode

* Each loop is opened in the wire from PD to its amplifier's gate. vinj injects voltage
* in series, iinj current into the node, and the two runs give the loop gain exactly
* (Middlebrook's double injection), with every load left in place.
xamplifier_r vdd 0 amplifier_in_r receptor_r vb_prp vb_casp caber_receptor_p_amplifier
xfeedback_r vdd 0 pd_r receptor_r caber_receptor_p_feedback
vinj_r amplifier_in_r pd_r dc 0 ac 0
iinj_r 0 amplifier_in_r dc 0 ac 0
xamplifier_g vdd 0 amplifier_in_g receptor_g vb_prn vb_casn caber_receptor_n_amplifier
xfeedback_g vdd 0 pd_g receptor_g caber_receptor_n_feedback
vinj_g amplifier_in_g pd_g dc 0 ac 0
iinj_g 0 amplifier_in_g dc 0 ac 0

* blue closes its own loop, so that PD_B has a defined level
xreceptor_b vdd 0 pd_b receptor_b vb_prp vb_casp caber_receptor_p

* next stages and the drawn pixel's wire loads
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
foreach light 0.02 0.0464 0.1 0.215 0.464 1 2.15 4.64 10 21.5 46.4 100 200
  alter vlevel dc = $light

  * voltage injection
  alter vinj_r acmag = 1
  alter vinj_g acmag = 1
  alter iinj_r acmag = 0
  alter iinj_g acmag = 0
  ac dec 20 1 10g
  set voltage_run = $curplot

  * current injection
  alter vinj_r acmag = 0
  alter vinj_g acmag = 0
  alter iinj_r acmag = 1
  alter iinj_g acmag = 1
  ac dec 20 1 10g

  echo "light $light nA"

  * P type on red
  let tv = -{$voltage_run}.v(pd_r)/{$voltage_run}.v(amplifier_in_r)
  let ti = i(vinj_r)/(1 - i(vinj_r))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac receptor_unity_hz when loop_db = 0 fall = last
  meas ac receptor_loop_deg find loop_deg at = receptor_unity_hz
  let receptor_pm_deg = 180 + receptor_loop_deg
  echo "receptor_pm_deg = $&receptor_pm_deg"

  * N type on green
  let tv = -{$voltage_run}.v(pd_g)/{$voltage_run}.v(amplifier_in_g)
  let ti = i(vinj_g)/(1 - i(vinj_g))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac receptor_unity_hz when loop_db = 0 fall = last
  meas ac receptor_loop_deg find loop_deg at = receptor_unity_hz
  let receptor_pm_deg = 180 + receptor_loop_deg
  echo "receptor_pm_deg = $&receptor_pm_deg"

  * closed-loop response to photocurrent, for the time constants at 1 nA
  if $light = 1
    let response_db = db(v(receptor_r))
    let target = response_db[0] - 3.0103
    meas ac receptor_corner_hz when response_db = $&target fall = 1
    let tau_p_us = 1e6/(2*pi*receptor_corner_hz)
    let response_db = db(v(receptor_g))
    let target = response_db[0] - 3.0103
    meas ac receptor_corner_hz when response_db = $&target fall = 1
    let tau_n_us = 1e6/(2*pi*receptor_corner_hz)
    let tau_ratio = tau_p_us/tau_n_us
    echo "tau_p_us = $&tau_p_us"
    echo "tau_n_us = $&tau_n_us"
    echo "tau_ratio = $&tau_ratio"
    op
    echo "vcas_p = $&v(xamplifier_r.cascode)"
    echo "vcas_n = $&v(xamplifier_g.cascode)"
  end
end
.endc

* the channel's amplifier, reset released
.include loop_amplifier.inc

.end
