* asclowpass startup: 1 ms supply ramp with 50 mV differential DC at the input
.include ../ip/asclowpass.spice
.include fixture.spice
* EN rises 2 us after the ramp ends. With both edges at the same instant, ngspice stopped with
* "timestep too small" at ff, 1.08 V and 70 C, while the supply current was still below 1 pA.
.param tramp=1m ten={tramp+2u} vdiff=50m

vp inp_src mid dc {vdiff/2} ac 0.5
vn inn_src mid dc {-vdiff/2} ac -0.5

.save v(outp) v(outn) v(inp_src) v(inn_src) i(vsup) v(vdd)
.tran 10u 24m 0 20u

.control
set wr_vecnames
set wr_singlescale

* the code is picked with the inputs at rest, as the trim bench does
alterparam vdiff = 0
.include pick_code.ctl
alterparam vdiff = 50m
reset

* operating point at the picked code, which the search has shown to be the running state
op
let idd_op_na = -i(vsup)*1e9
set idd_op = "$&idd_op_na"
print idd_op_na

run
wrdata startup.dat v(outp) v(outn) v(inp_src) v(inn_src) i(vsup) v(vdd)

* A reference stuck low still passes the output checks, since G1/G3 does not depend on the
* bias, so the supply current at the end must match the operating point.
meas tran idd_end avg i(vsup) from=22m to=24m
let idd_end_na = -idd_end*1e9
let idd_final_pct = 100*abs(idd_end_na/$idd_op - 1)
print idd_end_na idd_final_pct
.endc
.end
