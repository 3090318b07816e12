* asclowpass current: mean current from every pin after power-up, at the picked code
.include ../ip/asclowpass.spice
.include fixture.spice

vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5

.save v(outp) v(outn) i(vsup) i(ven) i(vt0) i(vt1) i(vt2) i(vt3) v(vdd)
.tran 10u 12m 0 50u

.control
.include pick_code.ctl
run

* current drawn from each pin, EN high
meas tran vdd_avg avg i(vsup) from=8m to=12m
meas tran en_avg avg i(ven) from=8m to=12m
meas tran trim0_avg avg i(vt0) from=8m to=12m
meas tran trim1_avg avg i(vt1) from=8m to=12m
meas tran trim2_avg avg i(vt2) from=8m to=12m
meas tran trim3_avg avg i(vt3) from=8m to=12m
let vdd_na = -vdd_avg*1e9
let en_na = -en_avg*1e9
let trim0_na = -trim0_avg*1e9
let trim1_na = -trim1_avg*1e9
let trim2_na = -trim2_avg*1e9
let trim3_na = -trim3_avg*1e9
echo "vdd_na = $&vdd_na"
echo "en_na = $&en_na"
echo "trim0_na = $&trim0_na"
echo "trim1_na = $&trim1_na"
echo "trim2_na = $&trim2_na"
echo "trim3_na = $&trim3_na"

* A pin held low can return current that VDD already delivered, so the total adds each input
* pin's magnitude rather than its sign.
let inputs_na = vector(5)
let inputs_na[0] = abs(en_na)
let inputs_na[1] = abs(trim0_na)
let inputs_na[2] = abs(trim1_na)
let inputs_na[3] = abs(trim2_na)
let inputs_na[4] = abs(trim3_na)
let pin_current_na = vecmax(inputs_na)
let idd_ua = (vdd_na + mean(inputs_na)*length(inputs_na))*1e-3
echo "pin_current_na = $&pin_current_na"
echo "idd_ua = $&idd_ua"
.endc
.end
