* Caber test_mode: dark pixel, TEST high, ISTEP stepped into red and then into blue
.include pixel_bench.inc
.param hold=1m test=1 ibase_na=1 istep_na=0.5
.param sel_r_on=2m sel_r_off=5m sel_b_on=8m sel_b_off=11m

vctrl_r CTRL_R 0 0
vctrl_g CTRL_G 0 0
vctrl_b CTRL_B 0 0

.tran 5u 14m

.include requests.inc
