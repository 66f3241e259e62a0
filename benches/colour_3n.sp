* Caber colour steps at 3 nA: 2x and 10x steps of all three currents under each colour split
.include pixel_bench.inc
.param total=3 hold=0.5m edge=1u settle=0.5m dwell=1m change=0.5m quiet=0.2m large=10 step=5u

* Each split: its release, settle, 2x up and back, then 10x up and back, each held for dwell.
* The slowest receptor, green at 0.48 nA under 625 nm, settles in about 6 us, and the filter
* in about 0.3 ms, so dwell holds several of the filter's time constants.
.param large_625={hold+settle+2*dwell} end_625={hold+settle+4*dwell} change_1={end_625}
.param reset_1={change_1+change+quiet}
.param large_525={reset_1+reset_width+settle+2*dwell} end_525={reset_1+reset_width+settle+4*dwell} change_2={end_525}
.param reset_2={change_2+change+quiet}
.param large_460={reset_2+reset_width+settle+2*dwell} end_460={reset_2+reset_width+settle+4*dwell}

* Trip ramps, as benches/margin.inc runs them.
.param rate=100 travel_up=0.3 travel_down=0.45
.param reset_3={end_460+0.4m} reset_4={reset_3+0.1m+travel_up/rate+0.05m}

vcommon COMMON 0 pwl(0 1
+ {hold+settle} 1 {hold+settle+edge} 2 {hold+settle+dwell} 2 {hold+settle+dwell+edge} 1
+ {large_625} 1 {large_625+edge} {large} {large_625+dwell} {large} {large_625+dwell+edge} 1
+ {large_525-2*dwell} 1 {large_525-2*dwell+edge} 2 {large_525-dwell} 2 {large_525-dwell+edge} 1
+ {large_525} 1 {large_525+edge} {large} {large_525+dwell} {large} {large_525+dwell+edge} 1
+ {large_460-2*dwell} 1 {large_460-2*dwell+edge} 2 {large_460-dwell} 2 {large_460-dwell+edge} 1
+ {large_460} 1 {large_460+edge} {large} {large_460+dwell} {large} {large_460+dwell+edge} 1)

.include colour.inc
