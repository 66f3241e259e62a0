* Caber photodiode bench model

.subckt caber_photodiode PD_R PD_G PD_B VPD VSS CTRL_R CTRL_G CTRL_B
* rs_int=0 drops the kit's series resistance, about 1e-11 ohm at these areas. Its 1e11 S
* swamps nanoamp currents at the node, and the operating point then loses the photocurrent.
* The kit's own ESD diodes pass rs_int=0 in the same way.
xjunction_r PD_R VPD sky130_fd_pr__diode_pd2nw_05v5 area=64 perim=32 rs_int=0
xjunction_g VSS PD_G sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24 rs_int=0
xjunction_b PD_B VPD sky130_fd_pr__diode_pd2nw_05v5 area=64 perim=32 rs_int=0

* photocurrent, 1 nA per volt of control
gphoto_r VPD PD_R CTRL_R VSS 1e-9
gphoto_g PD_G VSS CTRL_G VSS 1e-9
gphoto_b VPD PD_B CTRL_B VSS 1e-9
.ends caber_photodiode
