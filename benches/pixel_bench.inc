* Caber pixel on its bench: supplies, bias lines, photodiodes, readout

* A deck that includes this file drives CTRL_R, CTRL_G and CTRL_B (photocurrent in nA) and
* sets hold (ACK asserted from t = 0 for this long). The test pins stay idle unless the deck
* sets the parameters below after its include.

.include bias.inc
.include photodiode.inc
.include readout.inc

* supplies
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
vpd VPD 0 {vdd}

* bias lines
xbias_front VBENCH 0 VB_PRN VB_CASN VB_PRP VB_CASP VB_SFN VB_SFP caber_bias_front
* The filter line's current sets the shared pole after the sum. A deck may set filter_current
* after its include.
.param filter_current=100p
xbias_channel VBENCH 0 VB_DIFF VB_CASD VB_ON VB_OFF VB_FILT caber_bias_channel filter={filter_current}

* light
xphotodiode PD_R PD_G PD_B VPD 0 CTRL_R CTRL_G CTRL_B caber_photodiode

* test pins through a tester's source impedance
* TEST sits at test*vdd from t = 0 and rises at test_rise with a 10 ns edge.
.param test=0 test_rise=100 ibase_na=1 istep_na=0.5 sel_r_on=1 sel_r_off=2 sel_b_on=1 sel_b_off=2
vtest TEST_IN 0 pwl(0 {test*vdd} {test_rise} {test*vdd} {test_rise+10n} {vdd})
vsel_r SEL_R_IN 0 pwl(0 0 {sel_r_on} 0 {sel_r_on+10n} {vdd} {sel_r_off} {vdd} {sel_r_off+10n} 0)
vsel_b SEL_B_IN 0 pwl(0 0 {sel_b_on} 0 {sel_b_on+10n} {vdd} {sel_b_off} {vdd} {sel_b_off+10n} 0)
rtest TEST_IN TEST 1k
rsel_r SEL_R_IN SEL_R 1k
rsel_b SEL_B_IN SEL_B 1k
iibase VBENCH IBASE {ibase_na*1n}
iistep VBENCH ISTEP {istep_na*1n}

* pixel
xdut VDD 0 PD_R PD_G PD_B VB_PRN VB_CASN VB_PRP VB_CASP VB_SFN VB_SFP
+ VB_DIFF VB_CASD VB_ON VB_OFF ACK_RG ACK_BG REQ_ON_RG REQ_OFF_RG REQ_ON_BG REQ_OFF_BG
+ TEST SEL_R SEL_B IBASE ISTEP VB_FILT caber_pixel

* request wires to the array's arbiter
creq_on_rg REQ_ON_RG 0 5f
creq_off_rg REQ_OFF_RG 0 5f
creq_on_bg REQ_ON_BG 0 5f
creq_off_bg REQ_OFF_BG 0 5f

* readout, with forced resets that a deck may schedule after its include
.param reset_1=101 reset_2=102 reset_3=103 reset_4=104 reset_5=105 reset_6=106 reset_width=50u
xreadout VBENCH 0 REQ_ON_RG REQ_OFF_RG REQ_ON_BG REQ_OFF_BG ACK_RG ACK_BG caber_readout hold={hold}
+ reset_1={reset_1} reset_2={reset_2} reset_3={reset_3} reset_4={reset_4} reset_5={reset_5} reset_6={reset_6}
+ reset_width={reset_width}
