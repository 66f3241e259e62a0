* Ratio steps: each junction steps up by ratio at its time, and back down one dwell later

vctrl_r CTRL_R 0 pwl(0 {base} {t_r} {base} {t_r+edge} {base*ratio} {t_r+dwell} {base*ratio} {t_r+dwell+edge} {base})
vctrl_g CTRL_G 0 pwl(0 {base} {t_g} {base} {t_g+edge} {base*ratio} {t_g+dwell} {base*ratio} {t_g+dwell+edge} {base})
vctrl_b CTRL_B 0 pwl(0 {base} {t_b} {base} {t_b+edge} {base*ratio} {t_b+dwell} {base*ratio} {t_b+dwell+edge} {base})

.tran {dwell/1000} {t_b+2*dwell}

.include requests.inc
