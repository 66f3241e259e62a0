* Caber bias bench: gate lines as an array's shared bias generator drives them

* Each current-source line is 16 repeated replicas of the pixel's device carrying 16 times
* the pixel current, so the bench adds little mismatch of its own. Each cascode line is 16
* replica stacks: a diode-connected cascode on a diode-connected replica of the input device,
* which leaves the pixel's input device a drain-source voltage near its own V_GS.
* Lines are fed from the bench supply VBENCH (at vdd), never from the pixel's VDD.

* one nfet replica, diode-connected
.subckt caber_bias_nunit LINE VSS w=1 l=1
xm LINE LINE VSS VSS sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* one pfet replica, diode-connected
.subckt caber_bias_punit LINE VBENCH w=1 l=1
xm LINE LINE VBENCH VBENCH sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* one nfet stack: cascode diode on input diode
.subckt caber_bias_nstack LINE VSS w_in=1 l_in=1 w_cas=1 l_cas=1
xin mid mid VSS VSS sky130_fd_pr__nfet_01v8 w={w_in} l={l_in} ad={0.29*w_in} as={0.29*w_in} pd={2*(w_in+0.29)} ps={2*(w_in+0.29)}
xcas LINE LINE mid VSS sky130_fd_pr__nfet_01v8 w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}
.ends

* one pfet stack: cascode diode under input diode
.subckt caber_bias_pstack LINE VBENCH w_in=1 l_in=1 w_cas=1 l_cas=1
xin mid mid VBENCH VBENCH sky130_fd_pr__pfet_01v8 w={w_in} l={l_in} ad={0.29*w_in} as={0.29*w_in} pd={2*(w_in+0.29)} ps={2*(w_in+0.29)}
xcas LINE LINE mid VBENCH sky130_fd_pr__pfet_01v8 w={w_cas} l={l_cas} ad={0.29*w_cas} as={0.29*w_cas} pd={2*(w_cas+0.29)} ps={2*(w_cas+0.29)}
.ends

* nfet current-source line: 16 replicas sinking 16 x current from VBENCH
.subckt caber_bias_nline LINE VBENCH VSS w=1 l=1 current=1n
ifeed VBENCH LINE {16*current}
x1 LINE VSS caber_bias_nunit w={w} l={l}
x2 LINE VSS caber_bias_nunit w={w} l={l}
x3 LINE VSS caber_bias_nunit w={w} l={l}
x4 LINE VSS caber_bias_nunit w={w} l={l}
x5 LINE VSS caber_bias_nunit w={w} l={l}
x6 LINE VSS caber_bias_nunit w={w} l={l}
x7 LINE VSS caber_bias_nunit w={w} l={l}
x8 LINE VSS caber_bias_nunit w={w} l={l}
x9 LINE VSS caber_bias_nunit w={w} l={l}
x10 LINE VSS caber_bias_nunit w={w} l={l}
x11 LINE VSS caber_bias_nunit w={w} l={l}
x12 LINE VSS caber_bias_nunit w={w} l={l}
x13 LINE VSS caber_bias_nunit w={w} l={l}
x14 LINE VSS caber_bias_nunit w={w} l={l}
x15 LINE VSS caber_bias_nunit w={w} l={l}
x16 LINE VSS caber_bias_nunit w={w} l={l}
.ends

* pfet current-source line: 16 replicas from VBENCH, 16 x current drawn to VSS
.subckt caber_bias_pline LINE VBENCH VSS w=1 l=1 current=1n
ifeed LINE VSS {16*current}
x1 LINE VBENCH caber_bias_punit w={w} l={l}
x2 LINE VBENCH caber_bias_punit w={w} l={l}
x3 LINE VBENCH caber_bias_punit w={w} l={l}
x4 LINE VBENCH caber_bias_punit w={w} l={l}
x5 LINE VBENCH caber_bias_punit w={w} l={l}
x6 LINE VBENCH caber_bias_punit w={w} l={l}
x7 LINE VBENCH caber_bias_punit w={w} l={l}
x8 LINE VBENCH caber_bias_punit w={w} l={l}
x9 LINE VBENCH caber_bias_punit w={w} l={l}
x10 LINE VBENCH caber_bias_punit w={w} l={l}
x11 LINE VBENCH caber_bias_punit w={w} l={l}
x12 LINE VBENCH caber_bias_punit w={w} l={l}
x13 LINE VBENCH caber_bias_punit w={w} l={l}
x14 LINE VBENCH caber_bias_punit w={w} l={l}
x15 LINE VBENCH caber_bias_punit w={w} l={l}
x16 LINE VBENCH caber_bias_punit w={w} l={l}
.ends

* nfet cascode line: 16 stacks at 16 x the stack current
.subckt caber_bias_ncascode LINE VBENCH VSS w_in=1 l_in=1 w_cas=1 l_cas=1 current=1n
ifeed VBENCH LINE {16*current}
x1 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x2 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x3 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x4 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x5 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x6 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x7 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x8 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x9 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x10 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x11 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x12 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x13 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x14 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x15 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x16 LINE VSS caber_bias_nstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
.ends

* pfet cascode line: 16 stacks at 16 x the stack current
.subckt caber_bias_pcascode LINE VBENCH VSS w_in=1 l_in=1 w_cas=1 l_cas=1 current=1n
ifeed LINE VSS {16*current}
x1 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x2 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x3 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x4 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x5 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x6 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x7 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x8 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x9 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x10 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x11 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x12 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x13 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x14 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x15 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
x16 LINE VBENCH caber_bias_pstack w_in={w_in} l_in={l_in} w_cas={w_cas} l_cas={l_cas}
.ends

* Line sizes and currents of the pixel's own devices. The front-end lines belong with the
* receptors and followers, the channel lines with the amplifier and comparators.

* front-end lines
.subckt caber_bias_front VBENCH VSS VB_PRN VB_CASN VB_PRP VB_CASP VB_SFN VB_SFP
* The P amplifiers take twice the N current. They drive the wider feedback gates, and this
* split makes the two receptor types settle alike, with 300 nA for the three receptors.
xprp VB_PRP VBENCH VSS caber_bias_nline w=4 l=4 current=120n
* The P line's lower diode is shorter than the pixel's input (8/0.5), so the input keeps a
* drain-source voltage below its own V_SG and the cascode room above the receptor's output.
xcasp VB_CASP VBENCH VSS caber_bias_pcascode w_in=8 l_in=0.15 w_cas=8 l_cas=0.25 current=120n
xprn VB_PRN VBENCH VSS caber_bias_pline w=1 l=4 current=60n
xcasn VB_CASN VBENCH VSS caber_bias_ncascode w_in=2 l_in=0.5 w_cas=1 l_cas=0.5 current=60n

* Followers run at a few nanoamps, which limits the noise bandwidth at the channel inputs.
* The N follower drives both channels, so it takes twice the P current.
xsfp VB_SFP VBENCH VSS caber_bias_pline w=1 l=4 current=5n
xsfn VB_SFN VBENCH VSS caber_bias_nline w=1 l=4 current=10n
.ends

* channel lines
* Each threshold is n U_T ln(ratio) at the comparators' input, the filter's output, counted
* from the reset level. The filter's designed offset cancels most of the amplifier's step at
* the reset's release, so the output rests near its reset level, and the OFF ratio of 2.6
* puts OFF about 55 mV from it against ON's 61 mV: from the release ON sits near 0.20 in log
* ratio and OFF near 0.165. 60 nA lets the reset settle the summing node itself within 2 us;
* the followers' recovery sets the readout's 10 us ACK. Each line is a replica of one load
* unit, and the amplifier has two, so diff/2 a unit.
.subckt caber_bias_channel VBENCH VSS VB_DIFF VB_CASD VB_ON VB_OFF VB_FILT diff=60n ratio_on=2.8 ratio_off=2.6
+ filter=100p
xdiff VB_DIFF VBENCH VSS caber_bias_nline w=1 l=16 current={diff/2}
xon VB_ON VBENCH VSS caber_bias_nline w=1 l=16 current={diff/ratio_on/2}
xoff VB_OFF VBENCH VSS caber_bias_nline w=1 l=16 current={diff*ratio_off/2}

* The cascode line is a narrow, long diode at ten times the amplifier current. A replica
* stack would leave the amplifier's input no drain-source voltage at reset, when its
* output sits at its gate, one V_SG below VDD.
xcascode VB_CASD VBENCH VSS caber_bias_pline w=0.42 l=2 current={10*diff}

* Filter line: a unit carries filter, the filter's tail four units and each of its bleeds one.
* At the default 100 pA the filter's time constant is about 35 us; the dim mode's 10 pA makes it
* about ten times longer. A longer default rejected more of a colour step's transit, but a
* ratio move that ends just past a trip then fired later: at 40 pA the last start-up request
* at ff_hot came 298 us after TEST's rise, against 200 us.
xfilter VB_FILT VBENCH VSS caber_bias_nline w=1 l=8 current={filter}
.ends
