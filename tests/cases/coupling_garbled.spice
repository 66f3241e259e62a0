* A capacitor whose value is not a number
.subckt caber_pixel PD_R PD_G ACK_RG TEST VSS
C0 PD_R ACK_RG 0.05f
C1 TEST PD_R zero
.ends
