* asclowpass current: mean supply current after power-up, mid code
.include ../ip/asclowpass.spice
.include fixture.spice

vp inp_src mid dc 0
vn inn_src mid dc 0

.save v(outp) v(outn) i(vsup)
.tran 10u 12m 0 50u

.control
run
meas tran idd_avg avg i(vsup) from=8m to=12m
meas tran vout_cm avg v(outp) from=8m to=12m
let idd_ua = -idd_avg*1e6
print idd_ua vout_cm
.endc
.end
