* Caber pixel: three front ends, two opponent channels, test injector

.subckt caber_pixel VDD VSS PD_R PD_G PD_B VB_PRN VB_CASN VB_PRP VB_CASP VB_SFN VB_SFP
+ VB_DIFF VB_CASD VB_ON VB_OFF ACK_RG ACK_BG REQ_ON_RG REQ_OFF_RG REQ_ON_BG REQ_OFF_BG
+ TEST SEL_R SEL_B IBASE ISTEP VB_FILT

* front ends
xreceptor_r VDD VSS PD_R receptor_r VB_PRP VB_CASP caber_receptor_p
xreceptor_g VDD VSS PD_G receptor_g VB_PRN VB_CASN caber_receptor_n
xreceptor_b VDD VSS PD_B receptor_b VB_PRP VB_CASP caber_receptor_p
xfollower_r VDD VSS receptor_r follower_r VB_SFP caber_follower_p
xfollower_g VDD VSS receptor_g follower_g VB_SFN caber_follower_n
xfollower_b VDD VSS receptor_b follower_b VB_SFP caber_follower_p

* channels
xchannel_rg VDD VSS follower_r follower_g VB_DIFF VB_CASD VB_ON VB_OFF VB_FILT ACK_RG REQ_ON_RG REQ_OFF_RG caber_channel
xchannel_bg VDD VSS follower_b follower_g VB_DIFF VB_CASD VB_ON VB_OFF VB_FILT ACK_BG REQ_ON_BG REQ_OFF_BG caber_channel

* test injector
xinjector VDD VSS IBASE ISTEP TEST SEL_R SEL_B PD_R PD_G PD_B caber_injector

.ends caber_pixel
