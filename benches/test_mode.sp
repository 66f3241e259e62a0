* Caber test_mode: dark pixel, TEST rising after the operating point, ISTEP stepped into red and then into blue
.include pixel_bench.inc

* TEST rises at 0.2 ms through the tester's 1 kohm, and ACK is held for 400 us after it, then
* released for a 1 ms quiet window. The extracted pixel's start-up from the dark settles in
* 177 us at ss_cold (test_start), so the hold has a margin of 2.3.
.param test=0 test_rise=0.2m hold={test_rise+400u} ibase_na=1 istep_na=0.5
.param sel_r_on=1.6m sel_r_off=4.6m sel_b_on=7.6m sel_b_off=10.6m

vctrl_r CTRL_R 0 0
vctrl_g CTRL_G 0 0
vctrl_b CTRL_B 0 0

.tran 5u 13.6m

.include requests.inc
