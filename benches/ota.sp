* asclowpass ota: transconductance, input capacitance, headroom and output conductance of one OTA
.include ../ip/pin_input.spice
.include ../ip/ptat_ref.spice
.include ../ip/trim_mirror.spice
.include ../ip/ota.spice
.include ../ip/cmfb.spice

.include pins.spice

* bias from the IP's own blocks, code 7; G1's PB_IN carries 7.7% more current than PB_OTA
xref vdd 0 eni enb iref ptat_ref
xtrim vdd 0 en iref trim0 trim1 trim2 trim3 pb_ota pb_in pb_fix eni enb trim_mirror

* G3 case: inputs at the 0.40 V internal common mode, supply current measured on its own
vp3 inp3 0 dc 0.4 ac 0
vn3 inn3 0 dc 0.4 ac 0
vsup3 vdd vdd3 0
xg3 vdd3 0 inp3 inn3 outp3 outn3 pb_ota cmc3 ota
xcm3 vdd 0 outp3 outn3 vcm pb_ota cmc3 cmfb

* G1 case: inputs at VDD/2
vp1 inp1 0 dc {vdd/2} ac 0
vn1 inn1 0 dc {vdd/2} ac 0
xg1 vdd 0 inp1 inn1 outp1 outn1 pb_in cmc1 ota
xcm1 vdd 0 outp1 outn1 vcm pb_ota cmc1 cmfb

* integrating caps as in the filter, and 1 F fixtures that short the outputs above 1 mHz
* The fixtures are open at DC, so the CMFB still sets the output common mode.
xc3a outp3 outn3 cap_cmim w=50.3u l=50.3u
xc3b outn3 outp3 cap_cmim w=50.3u l=50.3u
xc3p outp3 0 cap_cmim w=25.85u l=25.85u
xc3n outn3 0 cap_cmim w=25.85u l=25.85u
xc1a outp1 outn1 cap_cmim w=50.3u l=50.3u
xc1b outn1 outp1 cap_cmim w=50.3u l=50.3u
xc1p outp1 0 cap_cmim w=25.85u l=25.85u
xc1n outn1 0 cap_cmim w=25.85u l=25.85u
cfp3 outp3 fp3 1
cfn3 outn3 fn3 1
cfp1 outp1 fp1 1
cfn1 outn1 fn1 1
vfp3 fp3 0 dc 0 ac 0
vfn3 fn3 0 dc 0 ac 0
vfp1 fp1 0 dc 0 ac 0
vfn1 fn1 0 dc 0 ac 0

.control
op
let bench_idd_na = -i(vsup)*1e9
let idd_na = i(vsup3)*1e9
let vsd1_g3 = v(xg3.s) - v(xg3.d1)
let vsd2_g3 = v(xg3.s) - v(xg3.d2)
let vsd1_g1 = v(xg1.s) - v(xg1.d1)
let vsd2_g1 = v(xg1.s) - v(xg1.d2)
let vsd1_mv = 1e3*min(vsd1_g3, vsd1_g1)
let vsd2_mv = 1e3*min(vsd2_g3, vsd2_g1)
let vs_g3_mv = 1e3*v(xg3.s)
let vs_g1_mv = 1e3*v(xg1.s)
let vout_cm_g3_mv = 1e3*(v(outp3) + v(outn3))/2
let vout_cm_g1_mv = 1e3*(v(outp1) + v(outn1))/2
let vsd_mv = min(vsd1_mv, vsd2_mv)
print vs_g3_mv vs_g1_mv vsd1_mv vsd2_mv vsd_mv vout_cm_g3_mv vout_cm_g1_mv
print idd_na bench_idd_na

* differential input at 1 Hz: short-circuit output current and input current
alter vp3 ac = 0.5
alter vn3 ac = -0.5
alter vp1 ac = 0.5
alter vn1 ac = -0.5
ac lin 1 1 1
let g3 = real(i(vfp3) - i(vfn3))/2
let g1 = real(i(vfp1) - i(vfn1))/2
let g_ns = 1e9*g3
let g1_ns = 1e9*g1
let g1_g3_db = 20*log10(g1/g3)
print g_ns g1_ns g1_g3_db

* input capacitance at 1 kHz, differential
* The pair's n-well junction is in neither the MOS model nor the extraction, so it is left out here.
ac lin 1 1k 1k
let cin_ff = 1e15*imag(-i(vp3) + i(vn3))/2/(2*pi*1k)
let cin_g1_ff = 1e15*imag(-i(vp1) + i(vn1))/2/(2*pi*1k)
print cin_ff cin_g1_ff

* differential drive at the outputs, inputs quiet: output conductance of one output
alter vp3 ac = 0
alter vn3 ac = 0
alter vp1 ac = 0
alter vn1 ac = 0
alter vfp3 ac = 0.5
alter vfn3 ac = -0.5
ac lin 1 1 1
let gout_ns = 1e9*real(i(vfn3) - i(vfp3))
print gout_ns
.endc
.end
