* Caber swing: red and green at 1 nA swing +-40 % at 70 Hz, out of phase
.include pixel_bench.inc

.param hold=0.5m period={1/70}

* light
vctrl_r CTRL_R 0 sin(1 0.4 70 {hold} 0 0)
vctrl_g CTRL_G 0 sin(1 0.4 70 {hold} 0 180)
vctrl_b CTRL_B 0 1

* One settling cycle, then five judged cycles.
.tran 10u {hold + 6*period}

.include requests.inc
