* Caber record: 2x step of all three currents at 0.02 nA per junction, 625 nm split
* Written by scripts/records.py decks; edit the generator, not this file.
.include ../benches/pixel_bench.inc
.param hold=0.0005 level=0.02 share_r=0.68 share_g=0.16 share_b=0.16

vcommon COMMON 0 pwl(0 1 0.001 1 0.001001 2 0.009 2 0.009001 1)
bctrl_r CTRL_R 0 v={3*level*share_r*v(COMMON)}
bctrl_g CTRL_G 0 v={3*level*share_g*v(COMMON)}
bctrl_b CTRL_B 0 v={3*level*share_b*v(COMMON)}

.tran 2e-05 0.017 0 2e-05

.control
save v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)
run
set wr_singlescale
set wr_vecnames
wrdata requests.txt v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)
.endc
