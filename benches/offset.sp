* asclowpass offset: differential output and its common mode with both inputs at mid-supply, operating point
.include ../ip/asclowpass.spice
.include fixture.spice

vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5

.save v(outp) v(outn) i(vsup) v(vdd)

.control
.include pick_code.ctl

* The output's DC state at the corner and the picked code, from an operating point. The 8 ms
* transient after a supply ramp that this bench ran before gave the same figures (offset sigma of
* 30 samples at tt 5.5006 mV from the transient, 5.5007 mV from the operating point; sample 1
* 0.3029 and 0.3027 mV) in several times the run time. The search above has already run the whole IP
* at the code, and the supply current below shows that the reference runs: a dead reference
* draws a few nA, against 0.38 to 0.55 uA running.
op
let vdd_check = v(vdd)
let idd_ua = -i(vsup)*1e6
if vdd_check < 0.5
  echo "error: the operating point did not converge, VDD reads $&vdd_check V"
  quit 1
end
if idd_ua < 0.1
  echo "error: the operating point holds a dead reference, $&idd_ua uA"
  quit 1
end
let vos_mv = (v(outp) - v(outn))*1e3
let vout_cm = (v(outp) + v(outn))/2
print vos_mv idd_ua vout_cm
.endc
.end
