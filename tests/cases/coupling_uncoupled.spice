* Ground capacitance only, as an extraction without coupling gives
.subckt caber_pixel PD_R PD_G ACK_RG TEST VSS
C0 PD_R VSS 3f
C1 ACK_RG VSS 1f
C2 TEST 0 1f
.ends
