* asclowpass pin_input: V_IH, V_IL and the supply current of one input stage, DC sweeps
.include ../ip/pin_input.spice

vsup vdd 0 {vdd}
vin in 0 0
xstage vdd 0 in out outb pin_input

.control
set wr_vecnames
set wr_singlescale
op
let vdd_corner = v(vdd)
let sweep_step = vdd_corner/500
let sweep_step_down = -vdd_corner/500
set vdd_corner = "$&vdd_corner"
set sweep_step = "$&sweep_step"
set sweep_step_down = "$&sweep_step_down"

* Each point starts from the one before, so each sweep stays on its branch of the hysteresis.
dc vin 0 $vdd_corner $sweep_step
let idd = -i(vsup)
wrdata pin_input_up.dat v(in) v(out) idd
dc vin $vdd_corner 0 $sweep_step_down
let idd = -i(vsup)
wrdata pin_input_down.dat v(in) v(out) idd
.endc
.end
