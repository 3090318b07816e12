* asclowpass inputs: EN and the TRIM pins between the rails
.include ../ip/asclowpass.spice
.include fixture.spice
.param tramp=1m

vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5

.save v(outp) v(outn) v(en) v(vdd) i(vsup) i(ven) i(vt0) i(vt1) i(vt2) i(vt3)

.control
set wr_vecnames
set wr_singlescale
.include pick_code.ctl

* bits of the picked code
let code_bit = $best_code - 2*floor($best_code/2)
set bit0 = "$&code_bit"
let code_bit = floor($best_code/2) - 2*floor($best_code/4)
set bit1 = "$&code_bit"
let code_bit = floor($best_code/4) - 2*floor($best_code/8)
set bit2 = "$&code_bit"
let code_bit = floor($best_code/8)
set bit3 = "$&code_bit"
echo "bits $bit3 $bit2 $bit1 $bit0"

* TRIM pins, operating point and AC
* Each pin in turn at 0.3, 0.5 and 0.7 VDD, the others at the code. The pin at VDD and at VSS
* gives the rail codes that 0.7 and 0.3 VDD must equal. 0.5 VDD lies inside the stage's
* hysteresis, so the operating point may take either rail there.
foreach pin 0 1 2 3
  foreach percent 0 30 50 70 100
    alterparam level0 = $bit0
    alterparam level1 = $bit1
    alterparam level2 = $bit2
    alterparam level3 = $bit3
    let pin_level = $percent/100
    alterparam level{$pin} = $&pin_level
    reset
    ac dec 40 10 100k
    wrdata inputs_trim{$pin}_{$percent}.dat v(outp,outn)
  end
end
alterparam level0 = $bit0
alterparam level1 = $bit1
alterparam level2 = $bit2
alterparam level3 = $bit3
reset

* EN in steps, transient
* EN stays low through the supply ramp, then climbs from VSS to VDD and back down in steps,
* each held for 2 ms. Up and down, the levels visit both branches of the hysteresis.
set en_levels = ( 0 0.1 0.2 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.8 0.9 1 0.9 0.8 0.7 0.65 0.6 0.55 0.5 0.45 0.4 0.35 0.3 0.2 0.1 0 )
set en_wave = ( 0 0 )
let step_start = 2e-3
foreach level $en_levels
  let step_value = $level*$vdd_corner
  let step_rise = step_start + 10e-6
  let step_start = step_start + 2e-3
  set en_wave = ( $en_wave "$&step_rise" "$&step_value" "$&step_start" "$&step_value" )
end
alter @ven[pwl] = [ $en_wave ]
tran 10u $&step_start 0 20u
wrdata inputs_en.dat v(en) v(vdd) i(vsup) i(ven) i(vt0) i(vt1) i(vt2) i(vt3)
.endc
.end
