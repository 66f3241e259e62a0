* Caber quiet margin: 1.05x steps of each junction at 1 nA, requests and the amplifier's margin to its thresholds
.include pixel_bench.inc
.param hold=0.5m base=1 ratio=1.05 edge=1u dwell=2m
.param t_r=1m t_g={t_r+2*dwell} t_b={t_g+2*dwell} window_end={t_b+2*dwell}

* Each junction steps up by ratio and back after a dwell: red raises R/G, green lowers both
* ratios, blue raises B/G. Then both ratios ramp up by 0.3 and down by 0.45 at 100 per second
* from forced resets, which fires ON and OFF of each channel once for its trip levels.
.param rate=100 travel_up=0.3 travel_down=0.45
.param reset_1={window_end+0.4m} margin_up={reset_1+0.1m}
.param reset_2={margin_up+travel_up/rate+0.05m} margin_down={reset_2+0.1m}
.func ramp_ln(t) {rate*min(max(t-margin_up, 0), travel_up/rate) - rate*min(max(t-margin_down, 0), travel_down/rate)}

vstep_r STEP_R 0 pwl(0 1 {t_r} 1 {t_r+edge} {ratio} {t_r+dwell} {ratio} {t_r+dwell+edge} 1)
vstep_g STEP_G 0 pwl(0 1 {t_g} 1 {t_g+edge} {ratio} {t_g+dwell} {ratio} {t_g+dwell+edge} 1)
vstep_b STEP_B 0 pwl(0 1 {t_b} 1 {t_b+edge} {ratio} {t_b+dwell} {ratio} {t_b+dwell+edge} 1)
bctrl_r CTRL_R 0 v={base*v(STEP_R)*exp(ramp_ln(time))}
bctrl_g CTRL_G 0 v={base*v(STEP_G)}
bctrl_b CTRL_B 0 v={base*v(STEP_B)*exp(ramp_ln(time))}

.tran 5u {margin_down+travel_down/rate+0.05m}

.include margin.inc
