* Caber threshold: red and blue ramped together by ln 0.4 in 20 ms, ON thresholds of both channels
.include pixel_bench.inc
.param hold=0.5m base=1 t_ramp=1m rate=20

* light: red and blue rise exponentially, so both ratios rise at rate in log ratio per second
bctrl_r CTRL_R 0 v={base*exp(rate*max(0, time-t_ramp))}
bctrl_b CTRL_B 0 v={base*exp(rate*max(0, time-t_ramp))}
vctrl_g CTRL_G 0 {base}

.tran 5u {t_ramp+20m}

.include requests.inc
