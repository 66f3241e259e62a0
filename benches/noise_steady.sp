* Caber noise_steady: 20 ms of steady light at 20 pA with noise currents at the photodiode nodes

* ngspice devices are silent in transient, so the noise here is an estimate sized from .noise
* at this corner. Each photodiode node gets a white current of one-sided density
*   S = 2 q I + S_front
* where 2 q I is the photocurrent's shot noise and S_front is the front end's own noise
* referred to the node: the white current that gives the same variance at the follower
* output as .noise integrates there from 1 Hz to 100 MHz, that is that variance divided by
* the integral of |H|^2 over the same band, H being the transfer from node current to the
* follower output. Flicker noise and the followers' wideband noise are moved into the
* receptor's band in this way, which overstates them.
*
* trrandom holds each Gaussian draw for one step. Its one-sided density is 2 sigma^2 step
* at low frequency and falls as sinc^2, 2 % down at 0.08/step and 3 dB down at 0.44/step, so
*   sigma = sqrt(S / (2 step))
* and a 5 us step keeps the density within 2 % up to 16 kHz, eight times the receptor
* bandwidth at 20 pA or more (band_hz, printed). The draws follow the simulator's seed.

.include pixel_bench.inc
.include follower_load.inc

* The front-end copy below takes its blocks from their own files, so it stays a schematic
* when the pixel is simulated from its layout.
.include ../cells/caber_receptor_p.sp
.include ../cells/caber_receptor_p_amplifier.sp
.include ../cells/caber_receptor_p_feedback.sp
.include ../cells/caber_receptor_n.sp
.include ../cells/caber_receptor_n_amplifier.sp
.include ../cells/caber_receptor_n_feedback.sp
.include ../cells/caber_follower_p.sp
.include ../cells/caber_follower_n.sp
.param hold=1m base=0.02 step=5u stop=21m

* steady light
vctrl_r CTRL_R 0 {base}
vctrl_g CTRL_G 0 {base}
vctrl_b CTRL_B 0 {base}

* Noise currents, each a unit Gaussian draw times a gain set below. Red and blue take theirs
* from a bench supply of their own, and green returns its current to ground as its junction does.
vnoise VNOISE 0 {vdd}
vrandom_r random_r 0 dc 0 trrandom(2 {step} 0 1 0)
vrandom_g random_g 0 dc 0 trrandom(2 {step} 0 1 0)
vrandom_b random_b 0 dc 0 trrandom(2 {step} 0 1 0)
gnoise_r VNOISE PD_R random_r 0 0
gnoise_g PD_G 0 random_g 0 0
gnoise_b VNOISE PD_B random_b 0 0

* Front-end copy for the .noise sizing, as in the front-end noise bench, on the pixel's bias
* lines and light. It keeps the channels' own noise out of the sizing. It runs through the
* transient too, where nothing reads it.
vdd_copy VDD_COPY 0 {vdd}
xphotodiode_copy COPY_PD_R COPY_PD_G COPY_PD_B VPD 0 CTRL_R CTRL_G CTRL_B caber_photodiode
iprobe_r VPD COPY_PD_R dc 0 ac 0
iprobe_g COPY_PD_G 0 dc 0 ac 0
iprobe_b VPD COPY_PD_B dc 0 ac 0
xcopy_receptor_r VDD_COPY 0 COPY_PD_R COPY_RECEPTOR_R VB_PRP VB_CASP caber_receptor_p
xcopy_receptor_g VDD_COPY 0 COPY_PD_G COPY_RECEPTOR_G VB_PRN VB_CASN caber_receptor_n
xcopy_receptor_b VDD_COPY 0 COPY_PD_B COPY_RECEPTOR_B VB_PRP VB_CASP caber_receptor_p
xcopy_follower_r VDD_COPY 0 COPY_RECEPTOR_R COPY_FOLLOWER_R VB_SFP caber_follower_p
xcopy_follower_g VDD_COPY 0 COPY_RECEPTOR_G COPY_FOLLOWER_G VB_SFN caber_follower_n
xcopy_follower_b VDD_COPY 0 COPY_RECEPTOR_B COPY_FOLLOWER_B VB_SFP caber_follower_p
.include wire_loads.inc
xwires_copy COPY_PD_R COPY_RECEPTOR_R COPY_FOLLOWER_R COPY_PD_G COPY_RECEPTOR_G COPY_FOLLOWER_G COPY_PD_B COPY_RECEPTOR_B COPY_FOLLOWER_B caber_front_wires
xload_r COPY_FOLLOWER_R 0 caber_load_24
xload_g COPY_FOLLOWER_G 0 caber_load_48
xload_b COPY_FOLLOWER_B 0 caber_load_24

.csparam photocurrent={base*1n}
.csparam charge=1.602176634e-19
.csparam noise_step={step}
.csparam stop_at={stop}
.csparam release_hold={hold}

.control
set noaskquit

* Each node in turn: device noise at the copy's follower, then |H|^2 from a unit current.
foreach node r g b
  alter @iprobe_r[acmag] = 0
  alter @iprobe_g[acmag] = 0
  alter @iprobe_b[acmag] = 0
  alter @iprobe_{$node}[acmag] = 1
  noise v(copy_follower_{$node}) iprobe_{$node} dec 20 1 100meg
  set output_rms = $&onoise_total
  ac dec 20 1 100meg
  let gain = mag(v(copy_follower_{$node}))
  let transfer = gain^2
  let transfer_integral = integ(transfer)
  let area = transfer_integral[length(transfer_integral)-1]
  let front_density = $output_rms^2/area
  let shot_density = 2*charge*photocurrent
  let sigma = sqrt((shot_density + front_density)/(2*noise_step))
  let target = gain[0]/sqrt(2)
  meas ac band_hz when gain = $&target fall = 1
  let band_step = band_hz*noise_step
  let output_uv = 1e6*$output_rms
  let shot_fa = 1e15*sqrt(shot_density)
  let front_fa = 1e15*sqrt(front_density)
  let sigma_pa = 1e12*sigma
  echo "node $node"
  echo "front_output_uv = $&output_uv"
  echo "shot_fa_per_root_hz = $&shot_fa"
  echo "front_fa_per_root_hz = $&front_fa"
  echo "band_hz = $&band_hz"
  echo "band_step = $&band_step"
  echo "sigma_{$node}_pa = $&sigma_pa"
  alter @gnoise_{$node}[gain] = $&sigma
end
alter @iprobe_r[acmag] = 0
alter @iprobe_g[acmag] = 0
alter @iprobe_b[acmag] = 0

* 20 ms of steady light after the reset release at 1 ms
save v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg) v(xdut.xchannel_rg.amplifier) v(xdut.xchannel_bg.amplifier) v(random_r)
tran 10u $&stop_at
set wr_singlescale
set wr_vecnames
wrdata requests.txt v(req_on_rg) v(req_off_rg) v(req_on_bg) v(req_off_bg)

* largest move of each amplifier output from its level 20 us after the release
let released_at = release_hold + 20u
meas tran rg_released find v(xdut.xchannel_rg.amplifier) at = $&released_at
meas tran bg_released find v(xdut.xchannel_bg.amplifier) at = $&released_at
meas tran rg_high max v(xdut.xchannel_rg.amplifier) from = $&released_at
meas tran rg_low min v(xdut.xchannel_rg.amplifier) from = $&released_at
meas tran bg_high max v(xdut.xchannel_bg.amplifier) from = $&released_at
meas tran bg_low min v(xdut.xchannel_bg.amplifier) from = $&released_at
let swing_rg_mv = 1000*max(rg_high - rg_released, rg_released - rg_low)
let swing_bg_mv = 1000*max(bg_high - bg_released, bg_released - bg_low)
echo "swing_rg_mv = $&swing_rg_mv"
echo "swing_bg_mv = $&swing_bg_mv"
let drawn_rms = sqrt(mean(v(random_r)^2))
echo "drawn_rms_r = $&drawn_rms"
.endc
