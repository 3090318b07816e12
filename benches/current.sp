* asclowpass current: mean supply current after power-up, at the picked code
.include ../ip/asclowpass.spice
.include fixture.spice

vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5

.save v(outp) v(outn) i(vsup) v(vdd)
.tran 10u 12m 0 50u

.control
.include pick_code.ctl
run
meas tran idd_avg avg i(vsup) from=8m to=12m
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
