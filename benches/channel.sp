* Caber channel bench: thresholds, release step, drift, reset residual, open-loop gain, delays
.include channel.inc

.end
