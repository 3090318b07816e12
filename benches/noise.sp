* asclowpass noise: differential output noise from 1 Hz to 1 kHz, at the picked code
.include ../ip/asclowpass.spice
.include fixture.spice

vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5

* Every operating point of the whole IP needs gmin stepping, so the direct Newton iterations
* that always fail first are skipped. Benches with a transient keep them, because a different
* initial state of the transient's own operating point made one start-up run lose its time step.
.option noopiter

.control
.include pick_code.ctl
op
let idd_na = -i(vsup)*1e9
print idd_na
noise v(outp,outn) vp dec 20 1 1k 1
let out_uvrms = onoise_total*1e6
print out_uvrms
print all > noise_split.txt
.endc
.end
