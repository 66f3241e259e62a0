Caber front end: levels, path gains and a 2x common step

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

* light in nA: a common level plus a step on each junction
vlevel level 0 dc 1
vstep_r ctrl_r level dc 0 pwl(0 0 10u 0 10.1u 1 60u 1 60.1u 0)
vstep_g ctrl_g level dc 0 pwl(0 0 10u 0 10.1u 1 60u 1 60.1u 0)
vstep_b ctrl_b level dc 0 pwl(0 0 10u 0 10.1u 1 60u 1 60.1u 0)
xphotodiode pd_r pd_g pd_b vpd 0 ctrl_r ctrl_g ctrl_b caber_photodiode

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

* levels and small-signal path gains, from operating points at +-5 % of each light level
foreach light 0.02 1 200
  let lower = $light*0.95
  let upper = $light*1.05
  alter vlevel dc = lower
  op
  set pr_low = $&v(follower_r)
  set pg_low = $&v(follower_g)
  set rr_low = $&v(receptor_r)
  set rg_low = $&v(receptor_g)
  alter vlevel dc = upper
  op
  set pr_high = $&v(follower_r)
  set pg_high = $&v(follower_g)
  set rr_high = $&v(receptor_r)
  set rg_high = $&v(receptor_g)
  alter vlevel dc = $light
  op
  echo "light $light nA"
  let efold = ln(1.05/0.95)
  let gain_p_mv = 1000*($pr_low - $pr_high)/efold
  let gain_n_mv = 1000*($pg_high - $pg_low)/efold
  let gain_ratio = gain_p_mv/gain_n_mv
  let follower_gain_p = ($pr_low - $pr_high)/($rr_low - $rr_high)
  let follower_gain_n = ($pg_high - $pg_low)/($rg_high - $rg_low)
  echo "gain_p_mv = $&gain_p_mv"
  echo "gain_n_mv = $&gain_n_mv"
  echo "gain_ratio = $&gain_ratio"
  echo "follower_gain_p = $&follower_gain_p"
  echo "follower_gain_n = $&follower_gain_n"
  echo "pd_r_v = $&v(pd_r)"
  echo "pd_g_v = $&v(pd_g)"
  echo "receptor_r_v = $&v(receptor_r)"
  echo "receptor_g_v = $&v(receptor_g)"
  echo "follower_r_v = $&v(follower_r)"
  echo "follower_g_v = $&v(follower_g)"

  * saturation margins of the devices that run out of room first
  if $light = 0.02
    let p_cascode_vsd_mv = 1000*(v(xreceptor_r.xamplifier.cascode) - v(receptor_r))
    let n_cascode_vds_mv = 1000*(v(receptor_g) - v(xreceptor_g.xamplifier.cascode))
    let p_source_vsd_mv = 1000*(v(vdd) - v(follower_r))
    let n_sink_vds_mv = 1000*v(follower_g)
    echo "p_cascode_vsd_mv = $&p_cascode_vsd_mv"
    echo "n_cascode_vds_mv = $&n_cascode_vds_mv"
    echo "p_source_vsd_mv = $&p_source_vsd_mv"
    echo "n_sink_vds_mv = $&n_sink_vds_mv"
  end
  if $light = 200
    let p_load_vds_mv = 1000*v(receptor_r)
    let n_load_vsd_mv = 1000*(v(vdd) - v(receptor_g))
    echo "p_load_vds_mv = $&p_load_vds_mv"
    echo "n_load_vsd_mv = $&n_load_vsd_mv"
  end
  if $light = 1
    set gain_p_1n = $&gain_p_mv
    set gain_n_1n = $&gain_n_mv
    let junction_r_ff = 1e15*@d.xphotodiode.xjunction_r.dsky130_fd_pr__diode_pd2nw_05v5[cd]
    let junction_g_ff = 1e15*@d.xphotodiode.xjunction_g.dsky130_fd_pr__diode_pw2nd_05v5[cd]
    let dark_r_pa = -1e12*@d.xphotodiode.xjunction_r.dsky130_fd_pr__diode_pd2nw_05v5[id]
    let dark_g_pa = -1e12*@d.xphotodiode.xjunction_g.dsky130_fd_pr__diode_pw2nd_05v5[id]
    echo "junction_r_ff = $&junction_r_ff"
    echo "junction_g_ff = $&junction_g_ff"
    echo "dark_r_pa = $&dark_r_pa"
    echo "dark_g_pa = $&dark_g_pa"
  end
end

* 2x common step at 1 nA, up at 10 us and down at 60 us. The trimmed residual divides each
* path by its own gain, as if the channel's capacitor counts cancelled the static mismatch.
alter vlevel dc = 1
save follower_r follower_g receptor_r receptor_g
tran 20n 110u 0 50n
let gain_mean = ($gain_p_1n + $gain_n_1n)/2000
let base_r = v(follower_r)[0]
let base_g = v(follower_g)[0]
let residual = (v(follower_r) - base_r + v(follower_g) - base_g)/gain_mean
let trimmed = (v(follower_r) - base_r)/($gain_p_1n/1000) + (v(follower_g) - base_g)/($gain_n_1n/1000)
let rising = (time gt 10u)*(time lt 60u)
let falling = time gt 60u
let common_residual_ln = vecmax(abs(residual*rising))
echo "common_residual_ln = $&common_residual_ln"
let common_residual_ln = vecmax(abs(residual*falling))
echo "common_residual_ln = $&common_residual_ln"
let trimmed_residual_ln = vecmax(abs(trimmed*rising))
echo "trimmed_residual_ln = $&trimmed_residual_ln"
let trimmed_residual_ln = vecmax(abs(trimmed*falling))
echo "trimmed_residual_ln = $&trimmed_residual_ln"
.endc

.end
