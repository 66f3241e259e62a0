* Caber step_20p in the dim mode: 20 ms of steady light, then 1.5x steps of each junction at 20 pA
.include pixel_bench.inc
.param filter_current=10p
.param hold=1m base=0.02 ratio=1.5 edge=1u
.param t_r=21m t_g=61m t_b=101m dwell=20m
.include steps.inc
.include release.inc
