* Caber record: R and G at 1 nA swing +-40 % at 50000 Hz, out of phase
* Written by scripts/records.py decks; edit the generator, not this file.
.include ../benches/pixel_bench.inc
.param hold=0.0005

vctrl_r CTRL_R 0 sin(1 0.4 50000 {hold} 0 0)
vctrl_g CTRL_G 0 sin(1 0.4 50000 {hold} 0 180)
vctrl_b CTRL_B 0 1

* settling cycles 10, judged cycles 5
.tran 5e-08 0.00080005 0 5e-08

.control
save v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)
run
set wr_singlescale
set wr_vecnames
wrdata requests.txt v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)
.endc
