* asclowpass testbench pins: supply ramp, common-mode reference, enable and trim
.param vdd=1.2 code=7 tramp=100u ten=200u toff=10 ton=11 vcm_step=0 tstep=1
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* fixed_code from 0 to 15 holds that code in place of the trim search, and .csparam passes it to .control
.param fixed_code=-1
.csparam fixed_code={fixed_code}

* supply ramp, with a ripple source in series for the supply-rejection bench
.param ripple=0 fripple=1k tripple=5m
vsup vdd vdd_ripple dc {vdd} pwl(0 0 {tramp} {vdd})
vripple vdd_ripple 0 dc 0 ac 0 sin(0 {ripple/2} {fripple} {tripple})

* mid-supply for the signal source
vmid mid 0 dc {vdd/2} pwl(0 0 {tramp} {vdd/2})

* common-mode reference through its source resistance
vvcm vcm_src 0 dc 0.4 pwl(0 0 {tramp} 0.4 {tstep} 0.4 {tstep+1u} {0.4+vcm_step})
rvcm vcm_src vcm 10k

* enable and trim as CMOS levels, 1 us edges through 1 kOhm, EN low from toff to ton
ven en_src 0 dc {vdd} pwl(0 0 {ten} 0 {ten+1u} {vdd} {toff} {vdd} {toff+1u} 0 {ton} 0 {ton+1u} {vdd})
ren en_src en 1k
* Each TRIM pin's level is a share of VDD that follows the code, unless a bench sets it.
.param level0={b0} level1={b1} level2={b2} level3={b3}
vt0 t0_src 0 dc {level0*vdd} pwl(0 0 {tramp} {level0*vdd})
vt1 t1_src 0 dc {level1*vdd} pwl(0 0 {tramp} {level1*vdd})
vt2 t2_src 0 dc {level2*vdd} pwl(0 0 {tramp} {level2*vdd})
vt3 t3_src 0 dc {level3*vdd} pwl(0 0 {tramp} {level3*vdd})
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
rt2 t2_src trim2 1k
rt3 t3_src trim3 1k
