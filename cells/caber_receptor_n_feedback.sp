* Caber N-type receptor feedback and compensation

.subckt caber_receptor_n_feedback VDD VSS PD OUT
* Wide, so its slope stays as straight as the P feedback's and matches it from 0.5 nA to 20 nA
xfeedback VDD OUT PD VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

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
.ends caber_receptor_n_feedback
