* Caber threshold against light: ON and OFF thresholds of both channels at 20 pA, 1 nA and 200 nA
.include pixel_bench.inc
.param hold=1m travel=0.35

* Three phases, each at one light level on all three junctions. In each, both ratios rise by
* travel, hold while a forced reset clears the channels, and fall by travel, at the phase's
* rate in log ratio per second; a threshold is the travel at the first request of its kind.
* 20 pA ramps at 20 per second, since its front end lags about 0.15 ms, which reads 0.003
* high; the others ramp at 40.
* Times in seconds; scripts/events.py is given the same ones.
.param a_up=1.1m a_down=18.75m a_rate=20
.param b_start=36.35m b_up=37.45m b_down=46.35m b_rate=40
.param c_start=55.2m c_up=56.3m c_down=65.2m c_rate=40
.param reset_1={a_down-0.1m} reset_2={b_up-0.1m} reset_3={b_down-0.1m}
.param reset_4={c_up-0.1m} reset_5={c_down-0.1m}

* light level in nA: 20 pA, then 1 nA from b_start, then 200 nA from c_start
vlevel LEVEL 0 pwl(0 0.02 {b_start} 0.02 {b_start+1u} 1 {c_start} 1 {c_start+1u} 200)
.func phase_ln(t, up, down, rate) {rate*min(max(t-up, 0), travel/rate) - rate*min(max(t-down, 0), travel/rate)}
.func ramp_ln(t) {phase_ln(t, a_up, a_down, a_rate) + phase_ln(t, b_up, b_down, b_rate) + phase_ln(t, c_up, c_down, c_rate)}
bctrl_r CTRL_R 0 v={v(LEVEL)*exp(ramp_ln(time))}
bctrl_b CTRL_B 0 v={v(LEVEL)*exp(ramp_ln(time))}
bctrl_g CTRL_G 0 v={v(LEVEL)}

.tran 5u {c_down+travel/c_rate+0.05m}

.include requests.inc
