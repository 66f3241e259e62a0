* Caber P-type source follower

.subckt caber_follower_p VDD VSS IN OUT VB_SFP
* Low VT keeps OUT under the source's saturation at 20 pA. At the minimum length its gain is
* 1.5 % above a 0.5 um device's, which brings the red path's slope and gain within 1 % of the
* green path's from 20 pA to 200 nA.
xfollower VSS IN OUT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long for output resistance
xsource OUT VB_SFP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends caber_follower_p
