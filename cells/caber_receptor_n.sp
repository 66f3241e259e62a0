* Caber N-type logarithmic receptor

* The amplifier and the feedback are separate cells, so that the loop bench can open the
* wire from PD to the amplifier's gate with every load in place.
.subckt caber_receptor_n VDD VSS PD OUT VB_PRN VB_CASN
xamplifier VDD VSS PD OUT VB_PRN VB_CASN caber_receptor_n_amplifier
xfeedback VDD VSS PD OUT caber_receptor_n_feedback
.ends caber_receptor_n
