* Caber P-type receptor amplifier

.subckt caber_receptor_p_amplifier VDD VSS IN OUT VB_PRP VB_CASP
* 0.5 um holds PD about 0.3 V lower than a minimum length would, because the low-VT feedback
* puts OUT above PD at low light and the cascode needs room above OUT
xinput cascode IN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.25 um for output resistance; its replica stack still fits under 1.62 V
xcascode OUT VB_CASP cascode VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long for output resistance, wide for a low saturation voltage at 200 nA
xload OUT VB_PRP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends caber_receptor_p_amplifier
