* asclowpass bias: ptat_ref and trim_mirror at code 7, supply change and trim steps
.include ../ip/pin_input.spice
.include ../ip/ptat_ref.spice
.include ../ip/trim_mirror.spice

.param code=7
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* block supply on its own source, so that idd is the two blocks alone
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}

* enable and code as CMOS levels through 1 kOhm
ven en_src 0 {vdd}
ren en_src en 1k
vt0 t0_src 0 {b0*vdd}
vt1 t1_src 0 {b1*vdd}
vt2 t2_src 0 {b2*vdd}
vt3 t3_src 0 {b3*vdd}
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
rt2 t2_src trim2 1k
rt3 t3_src trim3 1k

xref vdd 0 eni enb iref_ref ptat_ref
viref iref iref_ref 0
xtrim vdd 0 en iref trim0 trim1 trim2 trim3 pb_ota pb_in pb_fix eni enb trim_mirror

* the running state as the operating points' first guess
* The reference has a second, dead solution, and its start-up works only in a transient. Without
* these guesses the operating point at ff and 1.08 V failed in gmin and source stepping and fell
* back to ngspice's transient op, which stopped with KICK still low and the start-up injecting
* (154 nA in IREF). A nodeset only starts Newton's iterations, so each point still converges on
* its own.
.nodeset v(xref.kick)={vdd} v(xref.ks)={vdd} v(xref.pg)={vdd-0.28} v(xref.ng)=0.15 v(xref.nm)=0.25
+ v(xref.nc)=0.35 v(iref)={vdd-0.19}

* one consumer copy of each master, drain held at 0.4 V
xcota ota_d pb_ota vbench vbench sg13_lv_pmos w=1u l=20u
xcin in_d pb_in vbench vbench sg13_lv_pmos w=1u l=20u
xcfix fix_d pb_fix vbench vbench sg13_lv_pmos w=1u l=20u
vota ota_d 0 0.4
vin in_d 0 0.4
vfix fix_d 0 0.4

.control
op
let vdd_corner = v(vdd)
let iref_na = i(viref)*1e9
let ib_na = i(vota)*1e9
let pb_in_ratio = i(vin)/i(vota)
let ib_fix_na = i(vfix)*1e9
let idd_na = -i(vsup)*1e9
echo "iref_na = $&iref_na"
echo "ib_na = $&ib_na"
echo "pb_in_ratio = $&pb_in_ratio"
echo "ib_fix_na = $&ib_fix_na"
echo "idd_na = $&idd_na"
* Vectors do not outlive their plot, so values carried across a reset are variables.
set ib_corner = $&ib_na
set vdd_corner = $&vdd_corner

* supply moved with the code held
alterparam vdd=1.08
reset
op
let ib_low = i(vota)*1e9
set ib_low = $&ib_low
alterparam vdd=1.32
reset
op
let ib_high = i(vota)*1e9
let change_low = abs($ib_low/$ib_corner - 1)
let change_high = abs(ib_high/$ib_corner - 1)
let ib_supply_pct = 100*(change_low*(change_low ge change_high) + change_high*(change_low lt change_high))
echo "ib_supply_pct = $&ib_supply_pct"

* every code at the corner supply: largest step and monotonic rise
alterparam vdd=$vdd_corner
set ib_last = 0
set step_max = 0
set step_min = 1e30
foreach code_index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code_index
  reset
  op
  let ib_code = i(vota)*1e9
  echo "ib_code$code_index = $&ib_code"
  if $code_index > 0
    let step = 100*(ib_code/$ib_last - 1)
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set ib_last = "$&ib_code"
end
let trim_step_pct = $step_max
let trim_min_step_pct = $step_min
let trim_monotonic = trim_min_step_pct gt 0
echo "trim_step_pct = $&trim_step_pct"
echo "trim_min_step_pct = $&trim_min_step_pct"
echo "trim_monotonic = $&trim_monotonic"

* No operating point with EN low: with EN low every node of the NMOS stacks is held by leakage
* alone, and at tt, ss and ss_bcs that operating point failed in gmin and source stepping and fell
* back to ngspice's transient op. The off current is taken from a transient of the whole IP
* instead, in the enable bench (enable_off_current).
.endc
.end
