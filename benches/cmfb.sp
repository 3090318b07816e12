* asclowpass cmfb: common-mode loop gain of both integrator nodes, loop broken at the CMFB sense inputs
.include ../ip/ota.spice
.include ../ip/cmfb.spice
.include ../ip/sf_buffer.spice

* The core is wired as in ip/asclowpass.spice, caps included, except that each CMFB senses its node
* through a 1 GH choke and takes a 1 F injection. Keep the two in step when the top changes.
.subckt cmloop VDD VSS INP INN OUTP OUTN VCM PB_OTA PB_IN PB_FIX INJX INJY
xg1 VDD VSS INP INN XP XN PB_IN CMCX ota
xg3 VDD VSS YN YP XP XN PB_OTA CMCX ota
xcmx VDD VSS SXP SXN VCM PB_FIX CMCX cmfb
xg2 VDD VSS XP XN YP YN PB_OTA CMCY ota
xg4 VDD VSS YN YP YP YN PB_OTA CMCY ota
xcmy VDD VSS SYP SYN VCM PB_FIX CMCY cmfb
xbuf VDD VSS YP YN OUTP OUTN PB_FIX sf_buffer

* loop breaks
lxp XP SXP 1e9
lxn XN SXN 1e9
lyp YP SYP 1e9
lyn YN SYN 1e9
cixp INJX SXP 1
cixn INJX SXN 1
ciyp INJY SYP 1
ciyn INJY SYN 1

* integrating caps
xc1a XP XN cap_cmim w=50.6u l=50.6u
xc1b XN XP cap_cmim w=50.6u l=50.6u
xc1p XP VSS cap_cmim w=26u l=26u
xc1n XN VSS cap_cmim w=26u l=26u
xc2a YP YN cap_cmim w=33.3u l=33.3u
xc2b YN YP cap_cmim w=33.3u l=33.3u
xc2p YP VSS cap_cmim w=18u l=18u
xc2n YN VSS cap_cmim w=18u l=18u

* estimated wire loads
cwxp XP VSS 30f
cwxn XN VSS 30f
cwyp YP VSS 30f
cwyn YN VSS 30f
cwcx CMCX VSS 10f
cwcy CMCY VSS 10f
.ends cmloop

vsup vdd 0 {vdd}

* bias masters, 1/20 um as in trim_mirror, at the nominal PTAT current
* These stand in for ptat_ref and trim_mirror until those blocks exist.
ibo pb_ota 0 15n
xmo pb_ota pb_ota vdd vdd sg13_lv_pmos w=1u l=20u
ibi pb_in 0 16.155n
xmi pb_in pb_in vdd vdd sg13_lv_pmos w=1u l=20u
ibf pb_fix 0 15n
xmf pb_fix pb_fix vdd vdd sg13_lv_pmos w=1u l=20u

* common-mode reference and signal source, each through 10 kOhm
vvcm vcm_src 0 0.4
rvcm vcm_src vcm 10k
vmid mid 0 {vdd/2}
rsp mid inp 10k
rsn mid inn 10k

vix injx 0 dc 0 ac 0
viy injy 0 dc 0 ac 0
xcore vdd 0 inp inn outp outn vcm pb_ota pb_in pb_fix injx injy cmloop

* sampling load
cop outp 0 2p
con outn 0 2p

.control
op
let vcm_x_mv = 1e3*(v(xcore.xp) + v(xcore.xn))/2
let vcm_y_mv = 1e3*(v(xcore.yp) + v(xcore.yn))/2
let cmcx_mv = 1e3*v(xcore.cmcx)
let cmcy_mv = 1e3*v(xcore.cmcy)
print vcm_x_mv vcm_y_mv cmcx_mv cmcy_mv

* X loop
alter vix ac = 1
ac dec 40 10 10meg
let tx = -(v(xcore.xp) + v(xcore.xn))/2
let magx = abs(tx)
let phx = 180/pi*cph(tx)
let dc_gain_x_db = db(tx[0])
meas ac ugf_x when magx=1 fall=1
meas ac phase_x find phx when magx=1 fall=1
let ugf_x_khz = ugf_x/1e3
let pm_x_deg = 180 + phase_x
print dc_gain_x_db pm_x_deg ugf_x_khz
set pm_x = $&pm_x_deg

* Y loop
alter vix ac = 0
alter viy ac = 1
ac dec 40 10 10meg
let ty = -(v(xcore.yp) + v(xcore.yn))/2
let magy = abs(ty)
let phy = 180/pi*cph(ty)
let dc_gain_y_db = db(ty[0])
meas ac ugf_y when magy=1 fall=1
meas ac phase_y find phy when magy=1 fall=1
let ugf_y_khz = ugf_y/1e3
let pm_y_deg = 180 + phase_y
print dc_gain_y_db pm_y_deg ugf_y_khz

* the worse loop, carried across the two plots
let pm_deg = min($pm_x, pm_y_deg)
print pm_deg
.endc
.end
