* Caber common_1n: 2x and 10x steps of all three currents, up and down, at 1 nA
.include pixel_bench.inc
.param hold=0.5m base=1 edge=1u dwell=5m
.param t_2x=1m t_10x={1m+2*dwell}

* light: the same common factor on every junction
vctrl_r CTRL_R 0 pwl(0 {base} {t_2x} {base} {t_2x+edge} {2*base} {t_2x+dwell} {2*base} {t_2x+dwell+edge} {base}
+ {t_10x} {base} {t_10x+edge} {10*base} {t_10x+dwell} {10*base} {t_10x+dwell+edge} {base})
vctrl_g CTRL_G 0 pwl(0 {base} {t_2x} {base} {t_2x+edge} {2*base} {t_2x+dwell} {2*base} {t_2x+dwell+edge} {base}
+ {t_10x} {base} {t_10x+edge} {10*base} {t_10x+dwell} {10*base} {t_10x+dwell+edge} {base})
vctrl_b CTRL_B 0 pwl(0 {base} {t_2x} {base} {t_2x+edge} {2*base} {t_2x+dwell} {2*base} {t_2x+dwell+edge} {base}
+ {t_10x} {base} {t_10x+edge} {10*base} {t_10x+dwell} {10*base} {t_10x+dwell+edge} {base})

.tran 5u {t_10x+2*dwell}

.include requests.inc
