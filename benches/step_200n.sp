* Caber step_200n: 20 ms of steady light, then 1.5x steps of each junction at 200 nA
.include pixel_bench.inc
.param hold=0.5m base=200 ratio=1.5 edge=1u
.param t_r=20.5m t_g=60.5m t_b=100.5m dwell=20m
.include steps.inc
.include release.inc
