* asclowpass internal: the pairs' V_SD, the X and Y common modes and G1/G3 inside the whole IP, at the picked code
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

* pair source to drain, each device of the four OTAs
let vsd_g1_mv = 1e3*min(v(xdut.xcore.xg1.s) - v(xdut.xcore.xg1.d1), v(xdut.xcore.xg1.s) - v(xdut.xcore.xg1.d2))
let vsd_g2_mv = 1e3*min(v(xdut.xcore.xg2.s) - v(xdut.xcore.xg2.d1), v(xdut.xcore.xg2.s) - v(xdut.xcore.xg2.d2))
let vsd_g3_mv = 1e3*min(v(xdut.xcore.xg3.s) - v(xdut.xcore.xg3.d1), v(xdut.xcore.xg3.s) - v(xdut.xcore.xg3.d2))
let vsd_g4_mv = 1e3*min(v(xdut.xcore.xg4.s) - v(xdut.xcore.xg4.d1), v(xdut.xcore.xg4.s) - v(xdut.xcore.xg4.d2))
let vsd_mv = min(min(vsd_g1_mv, vsd_g2_mv), min(vsd_g3_mv, vsd_g4_mv))
print vsd_g1_mv vsd_g2_mv vsd_g3_mv vsd_g4_mv vsd_mv

* integrator nodes against VCM, and the CMC gates
let vcm_x_mv = 1e3*(v(xdut.xp) + v(xdut.xn))/2
let vcm_y_mv = 1e3*(v(xdut.yp) + v(xdut.yn))/2
let vcm_ref_mv = 1e3*v(vcm)
let cm_error_mv = max(abs(vcm_x_mv - vcm_ref_mv), abs(vcm_y_mv - vcm_ref_mv))
let cmcx_mv = 1e3*v(xdut.xcore.cmcx)
let cmcy_mv = 1e3*v(xdut.xcore.cmcy)
print vcm_x_mv vcm_y_mv vcm_ref_mv cm_error_mv cmcx_mv cmcy_mv

* G1/G3 as the DC gain from the input pins to Y
* At DC the X node gives G1 v_in = G3 v_y + g_o v_x, so this ratio reads G1/G3 lowered by
* g_o G4/(G2 G3), about 0.08 dB with two 0.16 nS outputs on X (ota bench, tt).
ac lin 1 0.1 0.1
let g1_g3_db = db((v(xdut.yp) - v(xdut.yn))/(v(inp) - v(inn)))
print g1_g3_db
.endc
.end
