* asclowpass thd: 250 Hz at 60 and 100 mVpp differential
.include ../ip/asclowpass.spice
.include fixture.spice

.param amp=60m
vp inp_src mid sin(0 {amp/4} 250 0 0 0) ac 0.5
vn inn_src mid sin(0 {-amp/4} 250 0 0 0) ac -0.5

.save v(outp) v(outn) v(inp_src) v(inn_src) v(vdd) i(vsup)
.tran 5u 22m 0 10u

.control
set wr_vecnames
set wr_singlescale
.include pick_code.ctl
run
wrdata thd60.dat v(outp) v(outn) v(inp_src) v(inn_src)
alterparam amp=100m
reset
run
wrdata thd100.dat v(outp) v(outn) v(inp_src) v(inn_src)
.endc
.end
