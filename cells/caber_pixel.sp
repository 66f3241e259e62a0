* Caber pixel: three front ends, two opponent channels, test injector

.subckt caber_pixel VDD VSS PD_R PD_G PD_B VB_PRN VB_CASN VB_PRP VB_CASP VB_SFN VB_SFP
+ VB_DIFF VB_CASD VB_ON VB_OFF ACK_RG ACK_BG REQ_ON_RG REQ_OFF_RG REQ_ON_BG REQ_OFF_BG
+ TEST SEL_R SEL_B IBASE ISTEP

* front ends
xreceptor_r VDD VSS PD_R receptor_r VB_PRP VB_CASP caber_receptor_p
xreceptor_g VDD VSS PD_G receptor_g VB_PRN VB_CASN caber_receptor_n
xreceptor_b VDD VSS PD_B receptor_b VB_PRP VB_CASP caber_receptor_p
xfollower_r VDD VSS receptor_r follower_r VB_SFP caber_follower_p
xfollower_g VDD VSS receptor_g follower_g VB_SFN caber_follower_n
xfollower_b VDD VSS receptor_b follower_b VB_SFP caber_follower_p

* channels
xchannel_rg VDD VSS follower_r follower_g VB_DIFF VB_CASD VB_ON VB_OFF ACK_RG REQ_ON_RG REQ_OFF_RG caber_channel
xchannel_bg VDD VSS follower_b follower_g VB_DIFF VB_CASD VB_ON VB_OFF ACK_BG REQ_ON_BG REQ_OFF_BG caber_channel

* test injector
xinjector VDD VSS IBASE ISTEP TEST SEL_R SEL_B PD_R PD_G PD_B caber_injector

* Estimated wire loads, at about 0.1 fF per um of minimum metal over field: 20 um from each
* junction to its receptor, 30 um from a receptor to its follower, 40 um from each follower
* to its channel, 80 um for the green follower that reaches both channels.
cwire_pd_r PD_R VSS 2f
cwire_pd_g PD_G VSS 2f
cwire_pd_b PD_B VSS 2f
cwire_receptor_r receptor_r VSS 3f
cwire_receptor_g receptor_g VSS 3f
cwire_receptor_b receptor_b VSS 3f
cwire_follower_r follower_r VSS 4f
cwire_follower_g follower_g VSS 8f
cwire_follower_b follower_b VSS 4f
.ends caber_pixel
