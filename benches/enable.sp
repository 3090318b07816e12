* asclowpass enable: current from every pin with EN low, and the restart when EN rises again
.include ../ip/asclowpass.spice
.include fixture.spice
.param tramp=1m ten={tramp} toff=8m ton=13m vdiff=50m

vp inp_src mid dc {vdiff/2} ac 0.5
vn inn_src mid dc {-vdiff/2} ac -0.5

.save v(outp) v(outn) v(inp_src) v(inn_src) i(vsup) i(ven) i(vt0) i(vt1) i(vt2) i(vt3) v(en) v(vdd)
.tran 10u 20m 0 20u

.control
set wr_vecnames
set wr_singlescale

alterparam vdiff = 0
.include pick_code.ctl
alterparam vdiff = 50m
reset
run
wrdata enable.dat v(outp) v(outn) v(inp_src) v(inn_src) i(vsup) i(ven) i(vt0) i(vt1) i(vt2) i(vt3) v(en)
.endc
.end
