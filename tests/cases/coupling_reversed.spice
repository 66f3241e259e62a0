* The largest coupling written sensitive net first, a smaller one digital net first
.subckt caber_pixel PD_R PD_G ACK_RG TEST VSS
C0 PD_R ACK_RG 0.05f
C1 TEST PD_R 0.02f
C2 PD_R VSS 3f
.ends
