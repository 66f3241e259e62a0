* Caber P-type receptor feedback and compensation

.subckt caber_receptor_p_feedback VDD VSS PD OUT
* wide to stay near weak inversion at 200 nA; 0.22 um centres OUT in its window,
* from 200 nA at ss_cold to 20 pA at ff_hot
xfeedback VSS OUT PD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.22 ad=9.28 as=9.28 pd=64.58 ps=64.58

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
