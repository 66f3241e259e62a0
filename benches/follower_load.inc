* Caber follower loads: channel input capacitors as MIM units to ground

.subckt caber_load_unit4 IN VSS
xunit1 IN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit2 IN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3 IN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit4 IN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends caber_load_unit4

* one channel input, 24 units
.subckt caber_load_24 IN VSS
xgroup1 IN VSS caber_load_unit4
xgroup2 IN VSS caber_load_unit4
xgroup3 IN VSS caber_load_unit4
xgroup4 IN VSS caber_load_unit4
xgroup5 IN VSS caber_load_unit4
xgroup6 IN VSS caber_load_unit4
.ends caber_load_24

* green drives both channels, 48 units
.subckt caber_load_48 IN VSS
xchannel_rg IN VSS caber_load_24
xchannel_bg IN VSS caber_load_24
.ends caber_load_48
