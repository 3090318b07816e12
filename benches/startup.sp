* asclowpass startup: 1 ms supply ramp with 50 mV differential DC at the input
.include ../ip/asclowpass.spice
.include fixture.spice
.param tramp=1m ten=1m

vp inp_src mid dc 25m
vn inn_src mid dc -25m

.save v(outp) v(outn) v(inp_src) v(inn_src) i(vsup) v(vdd)
.tran 10u 30m 0 20u

.control
set wr_vecnames
set wr_singlescale
run
wrdata startup.dat v(outp) v(outn) v(inp_src) v(inn_src) i(vsup) v(vdd)
.endc
.end
