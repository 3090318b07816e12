* asclowpass offset: differential output and its common mode with both inputs at mid-supply, after start-up
.include ../ip/asclowpass.spice
.include fixture.spice

vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5

.save v(outp) v(outn) i(vsup) v(vdd)
.tran 10u 8m 0 50u

.control
.include pick_code.ctl
run
let vout_diff_v = v(outp) - v(outn)
meas tran vout_diff avg vout_diff_v from=6m to=8m
meas tran idd_avg avg i(vsup) from=6m to=8m
let vout_cm_v = (v(outp) + v(outn))/2
meas tran vout_cm avg vout_cm_v from=6m to=8m
let vos_mv = vout_diff*1e3
let idd_ua = -idd_avg*1e6
print vos_mv idd_ua vout_cm
.endc
.end
