* asclowpass cmfb: common-mode loop gain of both integrator nodes, loop broken at the CMFB sense inputs
.include ../ip/asclowpass.spice
.include pins.spice

* bias as in the top
xref vdd 0 eni enb iref ptat_ref
xtrim vdd 0 en iref trim0 trim1 trim2 trim3 pb_ota pb_in pb_fix eni enb trim_mirror

* the filter's own core, each CMFB sensing its node through a 1 GH choke with a 1 uF injection
* A 1 F injection cap put admittances 18 decades apart on the sense nodes, and at ss the AC
* solution was noise. 1 uF still ties each sense input to the injection within 1 ppm from 10 Hz up.
xcore vdd 0 inp inn outp outn vcm pb_ota pb_in pb_fix xp xn yp yn sxp sxn syp syn gmc_core
lxp xp sxp 1e9
lxn xn sxn 1e9
lyp yp syp 1e9
lyn yn syn 1e9
cixp injx sxp 1u
cixn injx sxn 1u
ciyp injy syp 1u
ciyn injy syn 1u
vix injx 0 dc 0 ac 0
viy injy 0 dc 0 ac 0

* signal source at mid-supply, 10 kOhm a side, and the sampling loads
vsp sp mid dc 0 ac 0.5
vsn sn mid dc 0 ac -0.5
rsp sp inp 10k
rsn sn inn 10k
cop outp 0 2p
con outn 0 2p

* Every operating point of the whole IP needs gmin stepping, so the direct Newton iterations
* that always fail first are skipped. Benches with a transient keep them, because a different
* initial state of the transient's own operating point made one start-up run lose its time step.
.option noopiter

.control
* The chokes are open above a few mHz, so the search sees the filter with both common-mode
* loops open. Its differential response does not depend on them.
.include pick_code.ctl
op
let vcm_x_mv = 1e3*(v(xp) + v(xn))/2
let vcm_y_mv = 1e3*(v(yp) + v(yn))/2
let cmcx_mv = 1e3*v(xcore.cmcx)
let cmcy_mv = 1e3*v(xcore.cmcy)
print vcm_x_mv vcm_y_mv cmcx_mv cmcy_mv

* X loop
alter vix ac = 1
ac dec 40 10 10meg
let tx = -(v(xp) + v(xn))/2
let magx = abs(tx)
let phx = 180/pi*cph(tx)
let dc_gain_x_db = db(tx[0])
meas ac ugf_x when magx=1 fall=1
meas ac phase_x find phx when magx=1 fall=1
let ugf_x_khz = ugf_x/1e3
let pm_x_deg = 180 + phase_x

* A loop of the wrong sign starts near 180 degrees and would read 360 less its lag, so the
* low-frequency loop gain must be positive and real before the margin counts.
let sign_x = 1
if real(tx[0]) <= 0
  let sign_x = -1
  echo "error: the X common-mode loop is positive feedback at 10 Hz"
  let pm_x_deg = 0
end
print sign_x dc_gain_x_db pm_x_deg ugf_x_khz
set pm_x = $&pm_x_deg

* Y loop
alter vix ac = 0
alter viy ac = 1
ac dec 40 10 10meg
let ty = -(v(yp) + v(yn))/2
let magy = abs(ty)
let phy = 180/pi*cph(ty)
let dc_gain_y_db = db(ty[0])
meas ac ugf_y when magy=1 fall=1
meas ac phase_y find phy when magy=1 fall=1
let ugf_y_khz = ugf_y/1e3
let pm_y_deg = 180 + phase_y
let sign_y = 1
if real(ty[0]) <= 0
  let sign_y = -1
  echo "error: the Y common-mode loop is positive feedback at 10 Hz"
  let pm_y_deg = 0
end
print sign_y dc_gain_y_db pm_y_deg ugf_y_khz

* the worse loop, carried across the two plots
let pm_deg = min($pm_x, pm_y_deg)
print pm_deg
.endc
.end
