* asclowpass model: the whole IP at the picked code, for the model's comparisons
.include fixture.spice

.param amp=60m
vp inp_src mid dc 0 ac 0.5 sin(0 {amp/4} 250 0 0 0)
vn inn_src mid dc 0 ac -0.5 sin(0 {-amp/4} 250 0 0 0)

.tran 5u 22m 0 10u

.control
set wr_vecnames
set wr_singlescale
.include pick_code.ctl

* common modes at X and Y, and every node's voltage, for the block runs
op
let x_cm = (v(xdut.xp) + v(xdut.xn))/2
let y_cm = (v(xdut.yp) + v(xdut.yn))/2
print x_cm y_cm
print all > filter_op.txt

ac dec 40 10 100k
wrdata filter_ac.dat v(outp,outn)

noise v(outp,outn) vp dec 20 1 1k 1
let out_uvrms = onoise_total*1e6
print out_uvrms
setplot previous
wrdata filter_noise.dat onoise_spectrum

run
wrdata filter_thd.dat v(outp) v(outn)
.endc
.end
