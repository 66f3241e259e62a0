* Caber small_1n: 1.05x steps of each junction, up and down, 20 ms each, at 1 nA
.include pixel_bench.inc
.param hold=0.5m base=1 ratio=1.05 edge=1u
.param t_r=1m t_g=41m t_b=81m dwell=20m
.include steps.inc
