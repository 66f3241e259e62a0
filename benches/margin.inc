* Run the transient, write the request lines, and print each channel's analog margin

* A deck that includes this file sets hold (the first release), window_end (the end of the
* stimulus), and the ratio ramps that end it: a forced reset at reset_1, both ratios up from
* margin_up, a forced reset at reset_2, and both ratios down from margin_down. The trip levels
* are the comparators' input (the filter's output) at the first ON after margin_up and the
* first OFF after margin_down, each against the level that its forced reset left. The
* excursion is the comparators' input's largest move from its reset level over the stimulus
* window, which begins at the first release, so it holds the release step. margin_share is the larger of the rise over the ON
* trip and the fall under the OFF trip, over both channels; margin_share_nearer puts the
* larger move of either sign over the nearer of the two trips.

.csparam margin_release={hold}
.csparam margin_window_end={window_end}
.csparam margin_on_reset={reset_1+reset_width}
.csparam margin_off_reset={reset_2+reset_width}
.csparam margin_up_at={margin_up}
.csparam margin_down_at={margin_down}
.csparam margin_half={vdd/2}

.control
save v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg) v(xdut.xchannel_rg.filtered) v(xdut.xchannel_bg.filtered)
run
set wr_singlescale
set wr_vecnames
wrdata requests.txt v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)

let reset_at = margin_release - 1u
let on_reset_at = margin_on_reset - 1u
let off_reset_at = margin_off_reset - 1u
meas tran rg_reset find v(xdut.xchannel_rg.filtered) at=$&reset_at
meas tran bg_reset find v(xdut.xchannel_bg.filtered) at=$&reset_at
meas tran rg_high max v(xdut.xchannel_rg.filtered) from=$&margin_release to=$&margin_window_end
meas tran rg_low min v(xdut.xchannel_rg.filtered) from=$&margin_release to=$&margin_window_end
meas tran bg_high max v(xdut.xchannel_bg.filtered) from=$&margin_release to=$&margin_window_end
meas tran bg_low min v(xdut.xchannel_bg.filtered) from=$&margin_release to=$&margin_window_end

meas tran rg_on_level find v(xdut.xchannel_rg.filtered) at=$&on_reset_at
meas tran bg_on_level find v(xdut.xchannel_bg.filtered) at=$&on_reset_at
meas tran rg_on_time when v(req_on_rg)=$&margin_half rise=1 from=$&margin_up_at
meas tran bg_on_time when v(req_on_bg)=$&margin_half rise=1 from=$&margin_up_at
meas tran rg_on_out find v(xdut.xchannel_rg.filtered) at=rg_on_time
meas tran bg_on_out find v(xdut.xchannel_bg.filtered) at=bg_on_time
meas tran rg_off_level find v(xdut.xchannel_rg.filtered) at=$&off_reset_at
meas tran bg_off_level find v(xdut.xchannel_bg.filtered) at=$&off_reset_at
meas tran rg_off_time when v(req_off_rg)=$&margin_half rise=1 from=$&margin_down_at
meas tran bg_off_time when v(req_off_bg)=$&margin_half rise=1 from=$&margin_down_at
meas tran rg_off_out find v(xdut.xchannel_rg.filtered) at=rg_off_time
meas tran bg_off_out find v(xdut.xchannel_bg.filtered) at=bg_off_time

let rise_rg_mv = 1000*(rg_high - rg_reset)
let fall_rg_mv = 1000*(rg_reset - rg_low)
let rise_bg_mv = 1000*(bg_high - bg_reset)
let fall_bg_mv = 1000*(bg_reset - bg_low)
let on_trip_rg_mv = 1000*(rg_on_out - rg_on_level)
let on_trip_bg_mv = 1000*(bg_on_out - bg_on_level)
let off_trip_rg_mv = 1000*(rg_off_level - rg_off_out)
let off_trip_bg_mv = 1000*(bg_off_level - bg_off_out)
echo "rise_rg_mv = $&rise_rg_mv"
echo "fall_rg_mv = $&fall_rg_mv"
echo "rise_bg_mv = $&rise_bg_mv"
echo "fall_bg_mv = $&fall_bg_mv"
echo "on_trip_rg_mv = $&on_trip_rg_mv"
echo "off_trip_rg_mv = $&off_trip_rg_mv"
echo "on_trip_bg_mv = $&on_trip_bg_mv"
echo "off_trip_bg_mv = $&off_trip_bg_mv"

let share_rg = max(rise_rg_mv/on_trip_rg_mv, fall_rg_mv/off_trip_rg_mv)
let share_bg = max(rise_bg_mv/on_trip_bg_mv, fall_bg_mv/off_trip_bg_mv)
let margin_share = max(share_rg, share_bg)
let nearer_rg = max(rise_rg_mv, fall_rg_mv)/min(on_trip_rg_mv, off_trip_rg_mv)
let nearer_bg = max(rise_bg_mv, fall_bg_mv)/min(on_trip_bg_mv, off_trip_bg_mv)
let margin_share_nearer = max(nearer_rg, nearer_bg)
echo "margin_share = $&margin_share"
echo "margin_share_nearer = $&margin_share_nearer"
.endc
