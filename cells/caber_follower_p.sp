* Caber P-type source follower

.subckt caber_follower_p VDD VSS IN OUT VB_SFP
* low VT keeps OUT under the source's saturation at 20 pA; 0.5 um avoids the gain
* loss of a short channel, so the gain matches the N follower's
xfollower VSS IN OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long for output resistance
xsource OUT VB_SFP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends caber_follower_p
