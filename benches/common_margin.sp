* Caber common margin: 2x step of all three currents at 1 nA, requests and the amplifier's margin to its thresholds
.include pixel_bench.inc
.param hold=0.5m base=1 edge=1u dwell=2m
.param t_2x=1m window_end={t_2x+2*dwell}

* All three junctions step up by 2x and back after a dwell. Then both ratios ramp up by 0.3
* and down by 0.45 at 100 per second from forced resets, which fires ON and OFF of each
* channel once for its trip levels.
.param rate=100 travel_up=0.3 travel_down=0.45
.param reset_1={window_end+0.4m} margin_up={reset_1+0.1m}
.param reset_2={margin_up+travel_up/rate+0.05m} margin_down={reset_2+0.1m}
.func ramp_ln(t) {rate*min(max(t-margin_up, 0), travel_up/rate) - rate*min(max(t-margin_down, 0), travel_down/rate)}

vcommon COMMON 0 pwl(0 1 {t_2x} 1 {t_2x+edge} 2 {t_2x+dwell} 2 {t_2x+dwell+edge} 1)
bctrl_r CTRL_R 0 v={base*v(COMMON)*exp(ramp_ln(time))}
bctrl_g CTRL_G 0 v={base*v(COMMON)}
bctrl_b CTRL_B 0 v={base*v(COMMON)*exp(ramp_ln(time))}

.tran 5u {margin_down+travel_down/rate+0.05m}

.include margin.inc
