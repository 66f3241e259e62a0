* Caber test_mode: dark pixel, TEST rising after the operating point, ISTEP stepped into red and then into blue
.include pixel_bench.inc

* TEST rises at 0.2 ms through the tester's 1 kohm, and ACK is held for 800 us after it, then
* released for a 1 ms quiet window, as the sequencer does. The hold is twice the longest
* start-up from the dark that the test_start row allows.
.param test=0 test_rise=0.2m hold={test_rise+800u} ibase_na=1 istep_na=0.5
.param sel_r_on=2.0m sel_r_off=5.0m sel_b_on=8.0m sel_b_off=11.0m

vctrl_r CTRL_R 0 0
vctrl_g CTRL_G 0 0
vctrl_b CTRL_B 0 0

.tran 5u 14.0m

.include requests.inc
