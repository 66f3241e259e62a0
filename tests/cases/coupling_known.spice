* Small extracted netlist with a known largest digital-to-sensitive coupling
.subckt caber_pixel VDD VSS PD_R PD_G ACK_RG TEST
X0 receptor_r PD_R VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
X1 xchannel_rg_summing ACK_RG xchannel_rg_amplifier VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 xchannel_rg_summing xchannel_rg_ack_bar xchannel_rg_amplifier VDD sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15
C0 PD_R VSS 12.5f
C1 ACK_RG PD_R 0.012f
C2 xchannel_rg_summing ACK_RG 0.021f
C3 xchannel_rg_ack_bar xchannel_rg_summing 0.018f
C4 TEST PD_G 9a
C5 receptor_r xchannel_rg_amplifier 0.4f
C6 TEST receptor_r 4e-18
C7 PD_G TEST 0.004f
.ends
