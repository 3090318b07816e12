* asclowpass cmstep: 20 mV step of VCM after start-up, settling of the X and Y common modes
.include ../ip/asclowpass.spice
.include fixture.spice
.param vcm_step=20m tstep=6m

vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5

.save v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn) v(outp) v(outn) v(vdd) i(vsup)
.tran 1u 6.4m 0 1u

.control
.include pick_code.ctl
run
let cmx = (v(xdut.xp) + v(xdut.xn))/2
let cmy = (v(xdut.yp) + v(xdut.yn))/2
meas tran x_start avg cmx from=5.98m to=6m
meas tran x_end avg cmx from=6.38m to=6.4m
meas tran x_peak max cmx from=6m to=6.4m
meas tran y_start avg cmy from=5.98m to=6m
meas tran y_end avg cmy from=6.38m to=6.4m
meas tran y_peak max cmy from=6m to=6.4m
let overshoot_x_pct = 100*(x_peak - x_end)/(x_end - x_start)
let overshoot_y_pct = 100*(y_peak - y_end)/(y_end - y_start)
let step_x_mv = 1e3*(x_end - x_start)
let step_y_mv = 1e3*(y_end - y_start)

* settling: the last sample outside 1% of the step, counted from the step
let band_x = 0.01*abs(x_end - x_start)
let band_y = 0.01*abs(y_end - y_start)
let last_x = 6m
let last_y = 6m
let index = 0
let count = length(time)
while index < count
  if time[index] > 6m
    if abs(cmx[index] - x_end) > band_x
      let last_x = time[index]
    end
    if abs(cmy[index] - y_end) > band_y
      let last_y = time[index]
    end
  end
  let index = index + 1
end
let settle_x_us = (last_x - 6m)*1e6
let settle_y_us = (last_y - 6m)*1e6
let overshoot_pct = max(overshoot_x_pct, overshoot_y_pct)
let settle_us = max(settle_x_us, settle_y_us)
print step_x_mv step_y_mv overshoot_x_pct overshoot_y_pct settle_x_us settle_y_us overshoot_pct settle_us
.endc
.end
