* Caber N-type receptor amplifier

.subckt caber_receptor_n_amplifier VDD VSS IN OUT VB_PRN VB_CASN
* Long, so PD sits a little higher than the cascode line's replica puts it, which gives the
* cascode more room under the wide feedback's lower OUT
xinput cascode IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode OUT VB_CASN cascode VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long for output resistance
xload OUT VB_PRN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The P output carries the wider feedback gate. Two units here give the N output a similar
* load, so that both receptors settle alike, and add phase margin between 20 and 200 nA.
xsettle1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsettle2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends caber_receptor_n_amplifier
