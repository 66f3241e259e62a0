* Caber colour steps at 125 pA: 2x steps of all three currents under each colour split
.include pixel_bench.inc
.param total=0.125 hold=1m edge=1u settle=1m dwell=3m change=2m quiet=0.5m large=0 step=10u

* dim mode: the filter line at a tenth of its default current
.param filter_current=10p

* At 125 pA in all, green under 625 nm and red under 460 nm carry 20 to 22 pA, and their
* receptors settle in about 1 ms, so each level is held for 3 ms.
.param end_625={hold+settle+2*dwell} large_625={end_625} change_1={end_625}
.param reset_1={change_1+change+quiet}
.param end_525={reset_1+reset_width+settle+2*dwell} large_525={end_525} change_2={end_525}
.param reset_2={change_2+change+quiet}
.param end_460={reset_2+reset_width+settle+2*dwell} large_460={end_460}

* Trip ramps, as benches/steady_margin.sp runs them at 20 pA, with travel for the dark current.
.param rate=100 travel_up=0.45 travel_down=0.6
.param reset_3={end_460+0.4m} reset_4={reset_3+0.1m+travel_up/rate+0.05m}

vcommon COMMON 0 pwl(0 1
+ {hold+settle} 1 {hold+settle+edge} 2 {hold+settle+dwell} 2 {hold+settle+dwell+edge} 1
+ {end_525-2*dwell} 1 {end_525-2*dwell+edge} 2 {end_525-dwell} 2 {end_525-dwell+edge} 1
+ {end_460-2*dwell} 1 {end_460-2*dwell+edge} 2 {end_460-dwell} 2 {end_460-dwell+edge} 1)

.include colour.inc
