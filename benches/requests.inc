* Run the transient and write the four request lines for scripts/events.py

.control
save v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg) v(xdut.xchannel_rg.amplifier) v(xdut.xchannel_bg.amplifier)
run
set wr_singlescale
set wr_vecnames
wrdata requests.txt v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)
.endc
