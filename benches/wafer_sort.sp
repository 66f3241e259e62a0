* Caber wafer sort: dark pixel, the SystemVerilog sequencer in Icarus through d_cosim
.include bias.inc
.include photodiode.inc
.param ibase_na=1 istep_na=0.5 stop=15m reset_release=32.5u

* supplies
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
vpd VPD 0 {vdd}

* bias lines
xbias_front VBENCH 0 VB_PRN VB_CASN VB_PRP VB_CASP VB_SFN VB_SFP caber_bias_front
xbias_channel VBENCH 0 VB_DIFF VB_CASD VB_ON VB_OFF VB_FILT caber_bias_channel

* dark: the junctions carry only their own dark current
xphotodiode PD_R PD_G PD_B VPD 0 CTRL_R CTRL_G CTRL_B caber_photodiode
vctrl_r CTRL_R 0 0
vctrl_g CTRL_G 0 0
vctrl_b CTRL_B 0 0

* bench currents for the injector
iibase VBENCH IBASE {ibase_na*1n}
iistep VBENCH ISTEP {istep_na*1n}

* pixel
xdut VDD 0 PD_R PD_G PD_B VB_PRN VB_CASN VB_PRP VB_CASP VB_SFN VB_SFP
+ VB_DIFF VB_CASD VB_ON VB_OFF ACK_RG ACK_BG REQ_ON_RG REQ_OFF_RG REQ_ON_BG REQ_OFF_BG
+ TEST SEL_R SEL_B IBASE ISTEP VB_FILT caber_pixel

* request wires to the array's arbiter
creq_on_rg REQ_ON_RG 0 5f
creq_off_rg REQ_OFF_RG 0 5f
creq_on_bg REQ_ON_BG 0 5f
creq_off_bg REQ_OFF_BG 0 5f

* tester clock, 100 kHz, and reset released after three clocks
vclock CLOCK_LEVEL 0 pulse(0 {vdd} 0 10n 10n {5u-10n} 10u)
vreset RESET_LEVEL 0 pwl(0 0 {reset_release} 0 {reset_release+10n} {vdd})

* tester inputs at vdd/2
* The bridges use one threshold, so a request on its way up never reaches the logic as X.
* Icarus would carry an X through the synchronisers into the sequencer's state, where a
* real flip-flop settles to 0 or 1.
asense [%vd(CLOCK_LEVEL 0) %vd(RESET_LEVEL 0) %vd(REQ_ON_RG 0) %vd(REQ_OFF_RG 0) %vd(REQ_ON_BG 0) %vd(REQ_OFF_BG 0)]
+ [clock_bit reset_n_bit request_on_rg_bit request_off_rg_bit request_on_bg_bit request_off_bg_bit] wafer_sense

* sequencer
* d_cosim holds its outputs low until Icarus first runs, just after t = 0, so the operating
* point has both ACK lines low and the channels' summing nodes without a DC path. ngspice
* reaches it by gmin stepping, and the sequencer's reset values reach the pins about 10 ns
* later. A missing .vvp draws only a warning from d_cosim, and the run then ends in pass = 0.
* Digital nodes carry a _bit suffix. ngspice folds case, so a digital node test would be the
* analog node TEST, and the two drivers then fought on one node.
asequencer [clock_bit reset_n_bit request_on_rg_bit request_off_rg_bit request_on_bg_bit request_off_bg_bit]
+ [test_bit select_red_bit select_blue_bit ack_rg_bit ack_bg_bit pass_bit fail_bit] wafer_sequencer

* tester drivers, through 1 kohm into the pixel's pins
adrive [test_bit select_red_bit select_blue_bit ack_rg_bit ack_bg_bit pass_bit fail_bit]
+ [%vd(TEST_DRIVE 0) %vd(SEL_R_DRIVE 0) %vd(SEL_B_DRIVE 0) %vd(ACK_RG_DRIVE 0) %vd(ACK_BG_DRIVE 0) %vd(PASS 0) %vd(FAIL 0)]
+ wafer_drive
rtest TEST_DRIVE TEST 1k
rsel_r SEL_R_DRIVE SEL_R 1k
rsel_b SEL_B_DRIVE SEL_B 1k
rack_rg ACK_RG_DRIVE ACK_RG 1k
rack_bg ACK_BG_DRIVE ACK_BG 1k

* The bridges' 1 ns stands for the tester's input comparators, and d_cosim's 1 ns for the
* logic's clock to output.
.model wafer_sense adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model wafer_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/caber_sequencer_cosim.vvp"] delay=1n
.model wafer_drive dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10n t_fall=10n)

.tran 5u {stop}

.csparam half={vdd/2}

* pass is 1 only if PASS rose and FAIL never did
.control
save v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg) v(test) v(sel_r) v(sel_b) v(ack_rg) v(ack_bg) v(pass) v(fail)
run
let last = length(time) - 1
let passed = v(pass) gt half
let failed = v(fail) gt half
let pass_rose = vecmax(passed)
let fail_rose = vecmax(failed)
let sort_pass = pass_rose*(1 - fail_rose)
echo "pass = $&sort_pass"
if pass_rose > 0
  let pass_ms = 1e3*vecmin(time + 1e3*(1 - passed))
  echo "pass_ms = $&pass_ms"
else
  echo "PASS never rose"
end
if fail_rose > 0
  let fail_ms = 1e3*vecmin(time + 1e3*(1 - failed))
  echo "fail_ms = $&fail_ms"
end

* requests of each kind, as rising crossings of vdd/2
let up = v(req_on_rg) gt half
let starts = up[1,last] gt up[0,last-1]
let requests_on_rg = mean(starts)*length(starts)
let up = v(req_off_rg) gt half
let starts = up[1,last] gt up[0,last-1]
let requests_off_rg = mean(starts)*length(starts)
let up = v(req_on_bg) gt half
let starts = up[1,last] gt up[0,last-1]
let requests_on_bg = mean(starts)*length(starts)
let up = v(req_off_bg) gt half
let starts = up[1,last] gt up[0,last-1]
let requests_off_bg = mean(starts)*length(starts)
echo "requests_on_rg = $&requests_on_rg"
echo "requests_off_rg = $&requests_off_rg"
echo "requests_on_bg = $&requests_on_bg"
echo "requests_off_bg = $&requests_off_bg"

set wr_singlescale
set wr_vecnames
wrdata requests.txt v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)
wrdata tester.txt v(test) v(sel_r) v(sel_b) v(ack_rg) v(ack_bg) v(pass) v(fail)
.endc
