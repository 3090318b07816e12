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

* TRIM pins, DC sweeps from the rails
* Each pin in turn, the others at the code: one sweep from VSS up to VDD/2 and one from VDD down
* to VDD/2, in steps of VDD/20. The first point of each is the rail code, which 0.3 VDD (up) and
* 0.7 VDD (down) must equal; VDD/2 lies inside the stage's hysteresis, so the two sweeps give its
* two branches there. The figure is I_B, the drain current of the PB_OTA master's bottom NMOS
* (xnoa), against which f_-3dB moves about as I_B^0.9.
* Sweeps rather than an operating point at each level: at ss and ss_bcs the whole IP's operating
* point with TRIM2 at 0.3 VDD failed in gmin and source stepping (with or without a nodeset of
* the reference's running state) and fell back to ngspice's transient op, which reports the
* supply ramp's start. Each sweep starts from the rail code's operating point, which converges,
* and never crosses the stage's thresholds.
let sweep_step = $vdd_corner/20
let sweep_half = $vdd_corner/2
set sweep_step = "$&sweep_step"
set sweep_half = "$&sweep_half"
let sweep_step_down = -$sweep_step
set sweep_step_down = "$&sweep_step_down"
foreach pin 0 1 2 3
  alterparam level0 = $bit0
  alterparam level1 = $bit1
  alterparam level2 = $bit2
  alterparam level3 = $bit3
  alterparam level{$pin} = 0
  reset
  save v(vdd) i(vt{$pin}) @n.xdut.xtrim.xnoa.nsg13_lv_nmos[ids]
  dc vt{$pin} 0 $sweep_half $sweep_step
  let ib = @n.xdut.xtrim.xnoa.nsg13_lv_nmos[ids]
  let ipin = i(vt{$pin})
  wrdata inputs_trim{$pin}_up.dat v(vdd) ib ipin
  alterparam level{$pin} = 1
  reset
  save v(vdd) i(vt{$pin}) @n.xdut.xtrim.xnoa.nsg13_lv_nmos[ids]
  dc vt{$pin} $vdd_corner $sweep_half $sweep_step_down
  let ib = @n.xdut.xtrim.xnoa.nsg13_lv_nmos[ids]
  let ipin = i(vt{$pin})
  wrdata inputs_trim{$pin}_down.dat v(vdd) ib ipin
end
alterparam level0 = $bit0
alterparam level1 = $bit1
alterparam level2 = $bit2
alterparam level3 = $bit3
reset

* EN in steps, transient
* EN stays low through the supply ramp, then climbs from VSS to VDD and back down in steps,
* each held for 2 ms. Up and down, the levels visit both branches of the hysteresis. Each step
* takes 100 us: with 10 us steps the transient at ss lost its time step (below 1e-16 s) at the
* corners of the steps at 0.2 to 0.35 VDD, where the IP is off and every current is leakage.
set en_levels = ( 0 0.1 0.2 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.8 0.9 1 0.9 0.8 0.7 0.65 0.6 0.55 0.5 0.45 0.4 0.35 0.3 0.2 0.1 0 )
set en_wave = ( 0 0 )
let step_start = 2e-3
foreach level $en_levels
  let step_value = $level*$vdd_corner
  let step_rise = step_start + 100e-6
  let step_start = step_start + 2e-3
  set en_wave = ( $en_wave "$&step_rise" "$&step_value" "$&step_start" "$&step_value" )
end
alter @ven[pwl] = [ $en_wave ]
tran 10u $&step_start 0 20u
wrdata inputs_en.dat v(en) v(vdd) i(vsup) i(ven) i(vt0) i(vt1) i(vt2) i(vt3)
.endc
.end
