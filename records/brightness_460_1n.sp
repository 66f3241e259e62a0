* Caber record: 2x and 10x steps of all three currents at 1 nA per junction, 460 nm split
* Written by scripts/records.py decks; edit the generator, not this file.
.include ../benches/pixel_bench.inc
.param hold=0.0005 level=1 share_r=0.175 share_g=0.275 share_b=0.55

* Both ratios then ramp up by 0.3 and down by 0.45 at 100 per second from forced
* resets, which trips ON and OFF of each channel once for its trip levels.
.param rate=100 travel_up=0.3 travel_down=0.45
.param reset_1=0.0094 margin_up=0.0095
.param reset_2=0.01255 margin_down=0.01265
.func ramp_ln(t) {rate*min(max(t-margin_up, 0), travel_up/rate) - rate*min(max(t-margin_down, 0), travel_down/rate)}

vcommon COMMON 0 pwl(0 1 0.001 1 0.001001 2 0.003 2 0.003001 1 0.005 1 0.005001 10 0.007 10 0.007001 1)
bctrl_r CTRL_R 0 v={3*level*share_r*v(COMMON)*exp(ramp_ln(time))}
bctrl_g CTRL_G 0 v={3*level*share_g*v(COMMON)}
bctrl_b CTRL_B 0 v={3*level*share_b*v(COMMON)*exp(ramp_ln(time))}

.tran 5e-06 0.0172 0 5e-06

.control
save v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg) v(xdut.xchannel_rg.filtered) v(xdut.xchannel_bg.filtered)
run
set wr_singlescale
set wr_vecnames
wrdata requests.txt v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)
wrdata comparators.txt v(xdut.xchannel_rg.filtered) v(xdut.xchannel_bg.filtered)
.endc
