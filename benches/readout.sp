Caber bench readout: request-to-ACK timing

.include readout.inc

vdd vdd 0 {vdd}

* R/G: ON held through the hold, a short ON, an OFF held across two answers
vreq_on_rg req_on_rg 0 pwl(0 0 5u 0 5.01u {vdd} 12u {vdd} 12.01u 0
+ 30u 0 30.01u {vdd} 30.5u {vdd} 30.51u 0)
vreq_off_rg req_off_rg 0 pwl(0 0 50u 0 50.01u {vdd} 63.5u {vdd} 63.51u 0)

* B/G: an ON that clears 200 ns after its ACK rises, as the pixel's does
vreq_on_bg req_on_bg 0 pwl(0 0 20.3u 0 20.31u {vdd} 21.5u {vdd} 21.51u 0)
vreq_off_bg req_off_bg 0 0

* ACK loads, about two reset-switch gates
cack_rg ack_rg 0 5f
cack_bg ack_bg 0 5f

xreadout vdd 0 req_on_rg req_off_rg req_on_bg req_off_bg ack_rg ack_bg caber_readout hold=10u

.control
tran 1n 80u
let threshold = v(vdd)[0]/2
set half = $&threshold
let level = 0.1*v(vdd)[0]
set low = $&level
let level = 0.9*v(vdd)[0]
set high = $&level

* hold end and the answer to a request held through it
meas tran t_hold when v(ack_rg)=$half fall=1
meas tran held_rise when v(ack_rg)=$half rise=1

* a short request
meas tran short_req when v(req_on_rg)=$half rise=2
meas tran short_rise when v(ack_rg)=$half rise=2
meas tran short_fall when v(ack_rg)=$half fall=3

* a request held across two answers
meas tran held_req when v(req_off_rg)=$half rise=1
meas tran first_rise when v(ack_rg)=$half rise=3
meas tran first_fall when v(ack_rg)=$half fall=4
meas tran second_rise when v(ack_rg)=$half rise=4

* B/G
meas tran bg_req when v(req_on_bg)=$half rise=1
meas tran bg_rise when v(ack_bg)=$half rise=1
meas tran bg_fall when v(ack_bg)=$half fall=2

* edges
meas tran edge_rise trig v(ack_bg) val=$low rise=1 targ v(ack_bg) val=$high rise=1
meas tran ack_high max v(ack_bg) from=22u to=23u

* figures
let high_rg = v(ack_rg) gt threshold
let high_bg = v(ack_bg) gt threshold
let last = length(high_rg) - 1
let pulses_rg = mean(pos(high_rg[1,last] - high_rg[0,last-1]))*last
let pulses_bg = mean(pos(high_bg[1,last] - high_bg[0,last-1]))*last
let value = 1e6*t_hold
echo "hold_us = $&value"
let value = 1e6*(held_rise - t_hold)
echo "held_delay_us = $&value"
let value = 1e6*(short_rise - short_req)
echo "ack_delay_us = $&value"
let value = 1e6*(short_fall - short_rise)
echo "ack_width_us = $&value"
let value = 1e6*(first_rise - held_req)
echo "held_ack_delay_us = $&value"
let value = 1e6*(second_rise - first_fall)
echo "rearm_us = $&value"
let value = 1e6*(bg_rise - bg_req)
echo "bg_delay_us = $&value"
let value = 1e6*(bg_fall - bg_rise)
echo "bg_width_us = $&value"
let value = 1e9*edge_rise
echo "ack_edge_ns = $&value"
echo "ack_high_v = $&ack_high"
echo "ack_pulses_rg = $&pulses_rg"
echo "ack_pulses_bg = $&pulses_bg"
.endc

.end
