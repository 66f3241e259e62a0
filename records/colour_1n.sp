* Caber record: colour sweep 625 nm -> 525 nm -> 460 nm at 1 nA per junction, 7 ms a leg
* Written by scripts/records.py decks; edit the generator, not this file.
.include ../benches/pixel_bench.inc
.param hold=0.0005 level=1

* log shares of red, green and blue
vshare_r SHARE_R 0 pwl(0 -0.385662481 0.001 -0.385662481 0.008 -0.755022584 0.015 -1.74296931)
vshare_g SHARE_G 0 pwl(0 -1.83258146 0.001 -1.83258146 0.008 -1.51412773 0.015 -1.29098418)
vshare_b SHARE_B 0 pwl(0 -1.83258146 0.001 -1.83258146 0.008 -1.17118298 0.015 -0.597837001)

bctrl_r CTRL_R 0 v={3*level*exp(v(SHARE_R))/(exp(v(SHARE_R))+exp(v(SHARE_G))+exp(v(SHARE_B)))}
bctrl_g CTRL_G 0 v={3*level*exp(v(SHARE_G))/(exp(v(SHARE_R))+exp(v(SHARE_G))+exp(v(SHARE_B)))}
bctrl_b CTRL_B 0 v={3*level*exp(v(SHARE_B))/(exp(v(SHARE_R))+exp(v(SHARE_G))+exp(v(SHARE_B)))}

.tran 5e-06 0.016 0 5e-06

.control
save v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)
run
set wr_singlescale
set wr_vecnames
wrdata requests.txt v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)
.endc
