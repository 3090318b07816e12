* asclowpass trim: pick the code at 1.2 V and 27 C, then hold it over supply and temperature
.include ../ip/asclowpass.spice
.include fixture.spice

vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5

* Every operating point of the whole IP needs gmin stepping, so the direct Newton iterations
* that always fail first are skipped. Benches with a transient keep them, because a different
* initial state of the transient's own operating point made one start-up run lose its time step.
.option noopiter

.control
set wr_vecnames
set wr_singlescale
.include pick_code.ctl

* picked code over the supply range at 27 C
alterparam vdd = 1.2
reset
ac dec 40 10 100k
wrdata trim_120.dat v(outp,outn)
alterparam vdd = 1.08
reset
ac dec 40 10 100k
wrdata trim_108.dat v(outp,outn)
alterparam vdd = 1.32
reset
ac dec 40 10 100k
wrdata trim_132.dat v(outp,outn)

* same code over temperature at the corner's supply; the supply current shows that each step took
alterparam vdd = $vdd_corner
reset
op
let idd_27c_na = -i(vsup)*1e9
print idd_27c_na
ac dec 40 10 100k
wrdata trim_27c.dat v(outp,outn)
option temp=0
op
let idd_0c_na = -i(vsup)*1e9
print idd_0c_na
ac dec 40 10 100k
wrdata trim_0c.dat v(outp,outn)
option temp=70
op
let idd_70c_na = -i(vsup)*1e9
print idd_70c_na
ac dec 40 10 100k
wrdata trim_70c.dat v(outp,outn)
.endc
.end
