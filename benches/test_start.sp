* Caber test start: dark pixel, TEST rising after the operating point with ACK answering requests
.include pixel_bench.inc
.param hold=0.1m test=0 test_rise=0.2m ibase_na=1 istep_na=0.5 stop=2.2m tolerance=0.5m

vctrl_r CTRL_R 0 0
vctrl_g CTRL_G 0 0
vctrl_b CTRL_B 0 0

.tran 5u {stop}

.csparam rise_at={test_rise}
.csparam half={vdd/2}
.csparam tolerance={tolerance}

* The settle time runs from TEST's rise to the last moment at which a request is up or a
* follower output is more than tolerance from its level at the end of the run. Half a
* millivolt at a follower is about 6 mV at the amplifier, a sixth of the OFF threshold.
.control
save v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg) v(xdut.follower_r) v(xdut.follower_g) v(xdut.follower_b)
run
let last = length(time) - 1
let follower_r_end = v(xdut.follower_r)[last]
let follower_g_end = v(xdut.follower_g)[last]
let follower_b_end = v(xdut.follower_b)[last]
let up = (v(req_on_rg) gt half) + (v(req_off_rg) gt half) + (v(req_on_bg) gt half) + (v(req_off_bg) gt half)
let away = (abs(v(xdut.follower_r) - follower_r_end) gt tolerance) + (abs(v(xdut.follower_g) - follower_g_end) gt tolerance) + (abs(v(xdut.follower_b) - follower_b_end) gt tolerance)
let after = time gt rise_at
let requesting = (up gt 0)*after
let unsettled = ((up + away) gt 0)*after
let requests_until_us = 1e6*(vecmax(time*requesting) - rise_at)
let settle_us = 1e6*(vecmax(time*unsettled) - rise_at)
if requests_until_us < 0
  let requests_until_us = 0
end
if settle_us < 0
  let settle_us = 0
end
let starts = requesting[1,last] gt requesting[0,last-1]
let start_requests = mean(starts)*length(starts)
echo "start_requests = $&start_requests"
echo "requests_until_us = $&requests_until_us"
echo "settle_us = $&settle_us"
.endc
