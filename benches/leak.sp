Caber injector leakage and on-state currents

.include ../cells/caber_injector.sp

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vtop top 0 {vdd-0.3}

* bench currents, flowing in every case
ibase vbench ibase 1n
istep vbench istep 0.5n

* controls
vtest test 0 0
vsel_r sel_r 0 0
vsel_b sel_b 0 0

* photodiode nodes held at their normal bias
vr inj_r 0 {vdd-0.6}
vg inj_g 0 0.55
vb inj_b 0 {vdd-0.6}

xdut vdd 0 ibase istep test sel_r sel_b inj_r inj_g inj_b caber_injector

.control
op
let sweep_top = v(top)
let supply = v(vdd)
set sweep_top = $&sweep_top
set supply = $&supply
let idd = -1e12*vdd#branch
echo "idd_off_pa = $&idd"

* TEST low: worst leakage over each node's range
dc vr 0.3 $sweep_top 0.01
let leak = 1e12*vecmax(abs(vr#branch))
echo "leak_r_pa = $&leak"
echo "leak_pa = $&leak"

dc vg 0.3 $sweep_top 0.01
let leak = 1e12*vecmax(abs(vg#branch))
echo "leak_g_pa = $&leak"
echo "leak_pa = $&leak"

dc vb 0.3 $sweep_top 0.01
let leak = 1e12*vecmax(abs(vb#branch))
echo "leak_b_pa = $&leak"
echo "leak_pa = $&leak"

* TEST low: output capacitance at 1 MHz
alter @vr[acmag] = 1
ac lin 1 1meg 1meg
let cout = -1e15*imag(vr#branch)/(2*pi*1e6)
echo "cout_r_ff = $&cout"

alter @vr[acmag] = 0
alter @vg[acmag] = 1
ac lin 1 1meg 1meg
let cout = -1e15*imag(vg#branch)/(2*pi*1e6)
echo "cout_g_ff = $&cout"

alter @vg[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 1meg 1meg
let cout = -1e15*imag(vb#branch)/(2*pi*1e6)
echo "cout_b_ff = $&cout"
alter @vb[acmag] = 0

* TEST high: mirrored currents, positive in the intended direction
alter vtest = $supply
op
let current = 1e9*vr#branch
echo "inj_r_na = $&current"
let current = -1e9*vg#branch
echo "inj_g_na = $&current"
let current = 1e9*vb#branch
echo "inj_b_na = $&current"
let idd = -1e9*vdd#branch
echo "idd_on_na = $&idd"

alter vsel_r = $supply
op
let current = 1e9*vr#branch
echo "inj_r_step_na = $&current"

alter vsel_r = 0
alter vsel_b = $supply
op
let current = 1e9*vb#branch
echo "inj_b_step_na = $&current"
.endc

.end
