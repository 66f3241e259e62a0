* Caber supply: pixel at 1 nA steady, supply current after settling
.include pixel_bench.inc
.param hold=0.5m base=1

vctrl_r CTRL_R 0 {base}
vctrl_g CTRL_G 0 {base}
vctrl_b CTRL_B 0 {base}

.tran 5u 3.5m

* The green photocurrent is drawn from VDD through the N-type receptor's feedback device,
* so it is taken off the supply current, as the specification excludes photocurrent.
.meas tran idd_avg avg i(vdd) from=1.5m to=3.5m
.meas tran idd_ua param='-idd_avg*1e6 - base*1e-3'
