* Caber N-type source follower

.subckt caber_follower_n VDD VSS IN OUT VB_SFN
* 4 um2 of gate for low flicker noise
xfollower VDD IN OUT VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long for output resistance
xsink OUT VB_SFN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends caber_follower_n
