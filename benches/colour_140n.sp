* Caber colour steps at 140 nA: 2x steps of all three currents under each colour split
.include pixel_bench.inc
.param total=140 hold=0.5m edge=1u settle=0.5m dwell=1m change=0.5m quiet=0.2m large=0 step=5u

* Each split: its release, settle, then 2x up and back, each held for dwell, which holds several
* of the filter's time constants.
.param end_625={hold+settle+2*dwell} large_625={end_625} change_1={end_625}
.param reset_1={change_1+change+quiet}
.param end_525={reset_1+reset_width+settle+2*dwell} large_525={end_525} change_2={end_525}
.param reset_2={change_2+change+quiet}
.param end_460={reset_2+reset_width+settle+2*dwell} large_460={end_460}

* Trip ramps, as benches/margin.inc runs them.
.param rate=100 travel_up=0.3 travel_down=0.45
.param reset_3={end_460+0.4m} reset_4={reset_3+0.1m+travel_up/rate+0.05m}

vcommon COMMON 0 pwl(0 1
+ {hold+settle} 1 {hold+settle+edge} 2 {hold+settle+dwell} 2 {hold+settle+dwell+edge} 1
+ {end_525-2*dwell} 1 {end_525-2*dwell+edge} 2 {end_525-dwell} 2 {end_525-dwell+edge} 1
+ {end_460-2*dwell} 1 {end_460-2*dwell+edge} 2 {end_460-dwell} 2 {end_460-dwell+edge} 1)

.include colour.inc
