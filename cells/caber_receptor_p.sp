* Caber P-type logarithmic receptor

* The amplifier and the feedback are separate cells, so that the loop bench can open the
* wire from PD to the amplifier's gate with every load in place.
.subckt caber_receptor_p VDD VSS PD OUT VB_PRP VB_CASP
xamplifier VDD VSS PD OUT VB_PRP VB_CASP caber_receptor_p_amplifier
xfeedback VDD VSS PD OUT caber_receptor_p_feedback
.ends caber_receptor_p
