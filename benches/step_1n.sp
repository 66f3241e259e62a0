* Caber step_1n: 1.5x steps of each junction, up and down, at 1 nA
.include pixel_bench.inc
.param hold=0.5m base=1 ratio=1.5 edge=1u
.param t_r=1m t_g=7m t_b=13m dwell=3m
.include steps.inc
