* Caber threshold: red and blue ramped together up and then down at 1 nA, ON and OFF thresholds of both channels
.include pixel_bench.inc
.param hold=0.5m base=1 rate=40 travel=0.35
.param t_up={1m} t_top={t_up+travel/rate} t_down={t_top+0.15m}

* Both ratios rise by travel from t_up, hold while a forced reset at t_top + 50 us clears the
* channels, and fall by travel from t_down, at rate in log ratio per second. The 1 nA pixel
* answers within about 10 us, so a threshold reads about 0.0004 high.
.param reset_1={t_top+50u}
.func ramp_ln(t) {rate*min(max(t-t_up, 0), travel/rate) - rate*min(max(t-t_down, 0), travel/rate)}
bctrl_r CTRL_R 0 v={base*exp(ramp_ln(time))}
bctrl_b CTRL_B 0 v={base*exp(ramp_ln(time))}
vctrl_g CTRL_G 0 {base}

.tran 5u {t_down+travel/rate+0.05m}

.include requests.inc
