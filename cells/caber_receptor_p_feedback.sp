* Caber P-type receptor feedback and compensation

.subckt caber_receptor_p_feedback VDD VSS PD OUT
* Low VT and wide, so the slope stays within 2 % from 0.5 nA to 20 nA. Under a colour split
* red and green run at currents up to 25 times apart, and the regular pfet's slope rose 4 %
* from 0.5 nA to 2 nA, which a common step of 10x left at the comparators.
xfeedback VSS OUT PD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58

* Compensation, eight units, bottom plates on OUT. Four would give enough damping, but the
* shot noise at OUT goes as n kT/C_M, and eight keep it near 0.02 in log ratio at 20 pA, 70 C.
xcompensation1 PD OUT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcompensation2 PD OUT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcompensation3 PD OUT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcompensation4 PD OUT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcompensation5 PD OUT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcompensation6 PD OUT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcompensation7 PD OUT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcompensation8 PD OUT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends caber_receptor_p_feedback
