* Colour steps: light under the three splits, common steps, trip ramps, and the margin of each step

* A deck that includes this file after pixel_bench.inc sets total (the sum of the three
* currents in nA), the common factor on COMMON, and these times. The light starts in the 625 nm
* split, moves to 525 nm from change_1 and to 460 nm from change_2, each over change. Each move
* fires ratio requests, which the readout answers, and a forced reset (reset_1, reset_2) follows
* it. Each split then has a window from its release: release_625 (hold), release_525 and
* release_460, with its large step from large_625, large_525 and large_460 and its end at
* end_625, end_525 and end_460. With large = 0 a split has one window, of its 2x step. After
* the last split, both ratios ramp up by travel_up and down by travel_down at rate per second
* from forced resets (reset_3, reset_4), which fires ON and OFF of each channel once for the trip
* levels, as benches/margin.inc does.

* shares of the 625, 525 and 460 nm splits, red, green, blue
.param red_625=0.68 green_625=0.16 blue_625=0.16
.param red_525=0.47 green_525=0.22 blue_525=0.31
.param red_460=0.175 green_460=0.275 blue_460=0.55

* Split position: 0 at 625 nm, 1 at 525 nm, 2 at 460 nm. Between splits each log share moves
* linearly and the three are scaled back to a sum of one, so each log ratio moves linearly.
vsplit SPLIT 0 pwl(0 0 {change_1} 0 {change_1+change} 1 {change_2} 1 {change_2+change} 2)
.func log_share(x, s625, s525, s460) {ln(s625) + min(x, 1)*(ln(s525) - ln(s625)) + max(x - 1, 0)*(ln(s460) - ln(s525))}
bshare_r SHARE_R 0 v={exp(log_share(v(SPLIT), red_625, red_525, red_460))}
bshare_g SHARE_G 0 v={exp(log_share(v(SPLIT), green_625, green_525, green_460))}
bshare_b SHARE_B 0 v={exp(log_share(v(SPLIT), blue_625, blue_525, blue_460))}

.param margin_up={reset_3+0.1m} margin_down={reset_4+0.1m}
.func ramp_ln(t) {rate*min(max(t-margin_up, 0), travel_up/rate) - rate*min(max(t-margin_down, 0), travel_down/rate)}
bctrl_r CTRL_R 0 v={total*v(COMMON)*v(SHARE_R)/(v(SHARE_R)+v(SHARE_G)+v(SHARE_B))*exp(ramp_ln(time))}
bctrl_g CTRL_G 0 v={total*v(COMMON)*v(SHARE_G)/(v(SHARE_R)+v(SHARE_G)+v(SHARE_B))}
bctrl_b CTRL_B 0 v={total*v(COMMON)*v(SHARE_B)/(v(SHARE_R)+v(SHARE_G)+v(SHARE_B))*exp(ramp_ln(time))}

.tran {step} {margin_down+travel_down/rate+0.05m}

.csparam colour_settle={settle}
.csparam colour_dwell={dwell}
.csparam colour_large={large}
.csparam colour_release_625={hold}
.csparam colour_release_525={reset_1+reset_width}
.csparam colour_release_460={reset_2+reset_width}
.csparam colour_large_625={large_625}
.csparam colour_large_525={large_525}
.csparam colour_large_460={large_460}
.csparam colour_end_625={end_625}
.csparam colour_end_525={end_525}
.csparam colour_end_460={end_460}
.csparam colour_on_reset={reset_3+reset_width}
.csparam colour_off_reset={reset_4+reset_width}
.csparam colour_up_at={margin_up}
.csparam colour_down_at={margin_down}
.csparam colour_half={vdd/2}

.control
save v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg) v(xdut.xchannel_rg.filtered) v(xdut.xchannel_bg.filtered)
run
set wr_singlescale
set wr_vecnames
wrdata requests.txt v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)
wrdata filtered.txt v(xdut.xchannel_rg.filtered) v(xdut.xchannel_bg.filtered)

* trip levels of each channel, from the ramps after the forced resets
let on_reset_at = colour_on_reset - 1u
let off_reset_at = colour_off_reset - 1u
meas tran rg_on_level find v(xdut.xchannel_rg.filtered) at=$&on_reset_at
meas tran bg_on_level find v(xdut.xchannel_bg.filtered) at=$&on_reset_at
meas tran rg_on_time when v(req_on_rg)=$&colour_half rise=1 from=$&colour_up_at
meas tran bg_on_time when v(req_on_bg)=$&colour_half rise=1 from=$&colour_up_at
meas tran rg_on_out find v(xdut.xchannel_rg.filtered) at=rg_on_time
meas tran bg_on_out find v(xdut.xchannel_bg.filtered) at=bg_on_time
meas tran rg_off_level find v(xdut.xchannel_rg.filtered) at=$&off_reset_at
meas tran bg_off_level find v(xdut.xchannel_bg.filtered) at=$&off_reset_at
meas tran rg_off_time when v(req_off_rg)=$&colour_half rise=1 from=$&colour_down_at
meas tran bg_off_time when v(req_off_bg)=$&colour_half rise=1 from=$&colour_down_at
meas tran rg_off_out find v(xdut.xchannel_rg.filtered) at=rg_off_time
meas tran bg_off_out find v(xdut.xchannel_bg.filtered) at=bg_off_time
let on_trip_rg_mv = 1000*(rg_on_out - rg_on_level)
let on_trip_bg_mv = 1000*(bg_on_out - bg_on_level)
let off_trip_rg_mv = 1000*(rg_off_level - rg_off_out)
let off_trip_bg_mv = 1000*(bg_off_level - bg_off_out)
echo "on_trip_rg_mv = $&on_trip_rg_mv"
echo "off_trip_rg_mv = $&off_trip_rg_mv"
echo "on_trip_bg_mv = $&on_trip_bg_mv"
echo "off_trip_bg_mv = $&off_trip_bg_mv"
let nearer_rg_mv = min(on_trip_rg_mv, off_trip_rg_mv)
let nearer_bg_mv = min(on_trip_bg_mv, off_trip_bg_mv)

* Each window's largest move of the comparators' input from the level that its split's reset
* left, over the nearer trip, worse channel. The 2x window starts at the release, so it holds
* the release step.
let margin_2x = 0
let margin_10x = 0
foreach split 625 525 460
  let release = colour_release_{$split}
  let reset_at = release - 1u
  let large_at = colour_large_{$split}
  let end_at = colour_end_{$split}
  if colour_large = 0
    let large_at = end_at
  end
  meas tran rg_reset find v(xdut.xchannel_rg.filtered) at=$&reset_at
  meas tran bg_reset find v(xdut.xchannel_bg.filtered) at=$&reset_at
  meas tran rg_high max v(xdut.xchannel_rg.filtered) from=$&release to=$&large_at
  meas tran rg_low min v(xdut.xchannel_rg.filtered) from=$&release to=$&large_at
  meas tran bg_high max v(xdut.xchannel_bg.filtered) from=$&release to=$&large_at
  meas tran bg_low min v(xdut.xchannel_bg.filtered) from=$&release to=$&large_at
  let move_rg = 1000*max(rg_high - rg_reset, rg_reset - rg_low)
  let move_bg = 1000*max(bg_high - bg_reset, bg_reset - bg_low)
  let share = max(move_rg/nearer_rg_mv, move_bg/nearer_bg_mv)
  echo "margin_2x_$split = $&share"
  let margin_2x = max(margin_2x, share)
  if colour_large > 0
    meas tran rg_high max v(xdut.xchannel_rg.filtered) from=$&large_at to=$&end_at
    meas tran rg_low min v(xdut.xchannel_rg.filtered) from=$&large_at to=$&end_at
    meas tran bg_high max v(xdut.xchannel_bg.filtered) from=$&large_at to=$&end_at
    meas tran bg_low min v(xdut.xchannel_bg.filtered) from=$&large_at to=$&end_at
    let move_rg = 1000*max(rg_high - rg_reset, rg_reset - rg_low)
    let move_bg = 1000*max(bg_high - bg_reset, bg_reset - bg_low)
    let share = max(move_rg/nearer_rg_mv, move_bg/nearer_bg_mv)
    echo "margin_10x_$split = $&share"
    let margin_10x = max(margin_10x, share)
  end
end
echo "margin_2x = $&margin_2x"

* The budget's terms, in mV at the comparators' input, for each split and channel: the release
* (the rest level before the first step, from the reset level), and for each step size the
* static residual (the level at the end of the up dwell, from the level before the step) and
* the transit (the largest move in either dwell beyond that dwell's own settled change).
* Named vectors, since a node name built in a loop escapes the extracted netlist's renaming.
let filtered_rg = v(xdut.xchannel_rg.filtered)
let filtered_bg = v(xdut.xchannel_bg.filtered)
foreach split 625 525 460
  let release = colour_release_{$split}
  let reset_at = release - 1u
  let up_2x = release + colour_settle
  let up_10x = colour_large_{$split}
  foreach channel rg bg
    meas tran level_reset find filtered_{$channel} at=$&reset_at
    let before_at = up_2x - 1u
    meas tran level_rest find filtered_{$channel} at=$&before_at
    let release_mv = 1000*(level_rest - level_reset)
    echo "release_{$channel}_{$split}_mv = $&release_mv"
    foreach size 2x 10x
      if $size = 2x
        let up_at = up_2x
      else
        let up_at = up_10x
      end
      if ($size = 2x) | (colour_large > 0)
        let transit_mv = 0
        foreach leg 0 1
          let leg_start = up_at + $leg*colour_dwell
          let leg_before = leg_start - 1u
          let leg_end = leg_start + colour_dwell - 1u
          meas tran leg_from find filtered_{$channel} at=$&leg_before
          meas tran leg_to find filtered_{$channel} at=$&leg_end
          meas tran leg_high max filtered_{$channel} from=$&leg_start to=$&leg_end
          meas tran leg_low min filtered_{$channel} from=$&leg_start to=$&leg_end
          let leg_move = 1000*max(leg_high - leg_from, leg_from - leg_low)
          let transit_mv = max(transit_mv, leg_move - 1000*abs(leg_to - leg_from))
          if $leg = 0
            let static_mv = 1000*(leg_to - leg_from)
          end
        end
        echo "static_{$size}_{$channel}_{$split}_mv = $&static_mv"
        echo "transit_{$size}_{$channel}_{$split}_mv = $&transit_mv"
      end
    end
  end
end
if colour_large > 0
  echo "margin_10x = $&margin_10x"
end
.endc
