* Extracted front-end nets with known loads
.subckt caber_pixel VDD VSS PD_R PD_G PD_B
C0 PD_R VSS 10f
C1 PD_R receptor_r 4f
C2 receptor_r PD_R 1f
C3 PD_R PD_G 2f
C4 VDD receptor_r 3e-15
C5 follower_r xchannel_rg_summing 20f
C6 receptor_r follower_r 0.5f
C7 PD_G VSS 7f
C8 receptor_g VSS 1f
C9 follower_g VSS 1f
C10 PD_B VSS 6f
C11 receptor_b VDD 2f
C12 follower_b VSS 3f
.ends
