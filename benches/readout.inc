* Caber bench readout

* One channel. ACK lasts 10 us. Closing the reset kicks the followers' outputs, which recover
* with time constants near 1.7 us at their 5 and 10 nA, and after a 2 us ACK the channel kept
* up to 0.43 of the nearer threshold. The wait buffer's rise delay is 1 us less the 12 ns that
* the rest of the path adds (7 ns of gates and latch, half of the 10 ns ACK edge), so ACK
* crosses vdd/2 1 us after the request. The bridges use one threshold, vdd/2, so they never
* pass an unknown state to the logic.
* Forced resets start at reset_1 to reset_6 (unused ones lie past any run) and last reset_width.
.subckt caber_readout_channel VDD VSS REQ_ON REQ_OFF ACK hold=100u
+ reset_1=101 reset_2=102 reset_3=103 reset_4=104 reset_5=105 reset_6=106 reset_width=50u

* requests at vdd/2
asense [%vd(REQ_ON VSS) %vd(REQ_OFF VSS)] [on off] caber_readout_sense
aany [on off] request caber_readout_or

* ACK held from t = 0 by a latch that starts set and is cleared when the hold ends. The
* bridges read the analog side only after the logic's first pass, so a hold taken through a
* bridge began low: the operating point then had both resets open, their summing nodes without
* a DC path, and ngspice fell back to a transient operating point on some mismatch samples.
vrelease release_level VSS pwl(0 0 {hold} 0 {hold+10n} {vdd})
azero zero caber_readout_zero
aone one caber_readout_one
arelease [%vd(release_level VSS)] [release] caber_readout_sense
aheld zero release one NULL NULL hold_start NULL caber_readout_hold

* forced resets that a deck schedules
vforce force_level VSS pwl(0 0
+ {reset_1} 0 {reset_1+10n} {vdd} {reset_1+reset_width} {vdd} {reset_1+reset_width+10n} 0
+ {reset_2} 0 {reset_2+10n} {vdd} {reset_2+reset_width} {vdd} {reset_2+reset_width+10n} 0
+ {reset_3} 0 {reset_3+10n} {vdd} {reset_3+reset_width} {vdd} {reset_3+reset_width+10n} 0
+ {reset_4} 0 {reset_4+10n} {vdd} {reset_4+reset_width} {vdd} {reset_4+reset_width+10n} 0
+ {reset_5} 0 {reset_5+10n} {vdd} {reset_5+reset_width} {vdd} {reset_5+reset_width+10n} 0
+ {reset_6} 0 {reset_6+10n} {vdd} {reset_6+reset_width} {vdd} {reset_6+reset_width+10n} 0)
aforce [%vd(force_level VSS)] [forced] caber_readout_sense
aheld_any [hold_start forced] held caber_readout_or

* answer cycle
* A new cycle starts only after the 11 us timer has cleared, so the latch never sees set and reset together.
astart [request ~busy ~done ~held] start caber_readout_and
abusy start done one NULL NULL busy NULL caber_readout_latch
await busy waited caber_readout_wait
aend waited done caber_readout_width

* ACK drive
apulse [waited ~done] pulse caber_readout_and
aack [held pulse] ack_bit caber_readout_or
adrive [ack_bit] [%vd(ack_drive VSS)] caber_readout_drive
rack ack_drive ACK 1k

.model caber_readout_sense adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model caber_readout_or d_or (rise_delay=1n fall_delay=1n)
.model caber_readout_and d_and (rise_delay=1n fall_delay=1n)
.model caber_readout_one d_pullup
.model caber_readout_zero d_pulldown
.model caber_readout_hold d_srlatch (sr_delay=1n enable_delay=1n rise_delay=1n fall_delay=1n ic=1)
.model caber_readout_latch d_srlatch (sr_delay=1n enable_delay=1n rise_delay=1n fall_delay=1n ic=0)
.model caber_readout_wait d_buffer (rise_delay=988n fall_delay=1n)
.model caber_readout_width d_buffer (rise_delay=10u fall_delay=1n)
.model caber_readout_drive dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10n t_fall=10n)
.ends caber_readout_channel

.subckt caber_readout VDD VSS REQ_ON_RG REQ_OFF_RG REQ_ON_BG REQ_OFF_BG ACK_RG ACK_BG hold=100u
+ reset_1=101 reset_2=102 reset_3=103 reset_4=104 reset_5=105 reset_6=106 reset_width=50u
xrg VDD VSS REQ_ON_RG REQ_OFF_RG ACK_RG caber_readout_channel hold={hold} reset_1={reset_1}
+ reset_2={reset_2} reset_3={reset_3} reset_4={reset_4} reset_5={reset_5} reset_6={reset_6} reset_width={reset_width}
xbg VDD VSS REQ_ON_BG REQ_OFF_BG ACK_BG caber_readout_channel hold={hold} reset_1={reset_1}
+ reset_2={reset_2} reset_3={reset_3} reset_4={reset_4} reset_5={reset_5} reset_6={reset_6} reset_width={reset_width}
.ends caber_readout
