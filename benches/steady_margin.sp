* Caber steady margin: 20 ms of steady light at 20 pA, requests and the amplifier's margin to its thresholds
.include pixel_bench.inc
.param hold=1m base=0.02 window_end={hold+20m}

* After the window both ratios ramp up by 0.45 and down by 0.6 at 100 per second from forced
* resets, which fires ON and OFF of each channel once for its trip levels. The travel allows
* for the dark current, which at 70 C cuts a ratio's move at 20 pA by a fifth.
.param rate=100 travel_up=0.45 travel_down=0.6
.param reset_1={window_end+0.4m} margin_up={reset_1+0.1m}
.param reset_2={margin_up+travel_up/rate+0.05m} margin_down={reset_2+0.1m}
.func ramp_ln(t) {rate*min(max(t-margin_up, 0), travel_up/rate) - rate*min(max(t-margin_down, 0), travel_down/rate)}

bctrl_r CTRL_R 0 v={base*exp(ramp_ln(time))}
vctrl_g CTRL_G 0 {base}
bctrl_b CTRL_B 0 v={base*exp(ramp_ln(time))}

.tran 5u {margin_down+travel_down/rate+0.05m}

.include margin.inc
