* asclowpass cmstep: 20 mV step of VCM, settling of the X and Y common modes
.include ../ip/ota.spice
.include ../ip/cmfb.spice
.include ../ip/sf_buffer.spice

* The core is wired as in ip/asclowpass.spice, caps included. Keep the two in step when the top changes.
.subckt cmcore VDD VSS INP INN OUTP OUTN VCM PB_OTA PB_IN PB_FIX
xg1 VDD VSS INP INN XP XN PB_IN CMCX ota
xg3 VDD VSS YN YP XP XN PB_OTA CMCX ota
xcmx VDD VSS XP XN VCM PB_FIX CMCX cmfb
xg2 VDD VSS XP XN YP YN PB_OTA CMCY ota
xg4 VDD VSS YN YP YP YN PB_OTA CMCY ota
xcmy VDD VSS YP YN VCM PB_FIX CMCY cmfb
xbuf VDD VSS YP YN OUTP OUTN PB_FIX sf_buffer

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
.ends cmcore

vsup vdd 0 {vdd}

* bias masters, 1/20 um as in trim_mirror, at the nominal PTAT current
* These stand in for ptat_ref and trim_mirror until those blocks exist.
ibo pb_ota 0 15n
xmo pb_ota pb_ota vdd vdd sg13_lv_pmos w=1u l=20u
ibi pb_in 0 16.155n
xmi pb_in pb_in vdd vdd sg13_lv_pmos w=1u l=20u
ibf pb_fix 0 15n
xmf pb_fix pb_fix vdd vdd sg13_lv_pmos w=1u l=20u

* VCM steps from 0.40 to 0.42 V at 100 us with a 1 us edge, through 10 kOhm
vvcm vcm_src 0 pwl(0 0.4 100u 0.4 101u 0.42)
rvcm vcm_src vcm 10k
vmid mid 0 {vdd/2}
rsp mid inp 10k
rsn mid inn 10k

xcore vdd 0 inp inn outp outn vcm pb_ota pb_in pb_fix cmcore

* sampling load
cop outp 0 2p
con outn 0 2p

.save v(xcore.xp) v(xcore.xn) v(xcore.yp) v(xcore.yn)
.tran 0.2u 400u 0 0.5u

.control
run
let cmx = (v(xcore.xp) + v(xcore.xn))/2
let cmy = (v(xcore.yp) + v(xcore.yn))/2
meas tran x_start avg cmx from=80u to=100u
meas tran x_end avg cmx from=380u to=400u
meas tran x_peak max cmx from=100u to=400u
meas tran y_start avg cmy from=80u to=100u
meas tran y_end avg cmy from=380u to=400u
meas tran y_peak max cmy from=100u to=400u
let overshoot_x_pct = 100*(x_peak - x_end)/(x_end - x_start)
let overshoot_y_pct = 100*(y_peak - y_end)/(y_end - y_start)
let step_x_mv = 1e3*(x_end - x_start)
let step_y_mv = 1e3*(y_end - y_start)

* settling: the last sample outside 1% of the step, counted from the step
let band_x = 0.01*abs(x_end - x_start)
let band_y = 0.01*abs(y_end - y_start)
let last_x = 100u
let last_y = 100u
let index = 0
let count = length(time)
while index < count
  if time[index] > 100u
    if abs(cmx[index] - x_end) > band_x
      let last_x = time[index]
    end
    if abs(cmy[index] - y_end) > band_y
      let last_y = time[index]
    end
  end
  let index = index + 1
end
let settle_x_us = (last_x - 100u)*1e6
let settle_y_us = (last_y - 100u)*1e6
let overshoot_pct = max(overshoot_x_pct, overshoot_y_pct)
let settle_us = max(settle_x_us, settle_y_us)
print step_x_mv step_y_mv overshoot_x_pct overshoot_y_pct settle_x_us settle_y_us overshoot_pct settle_us
.endc
.end
