* asclowpass ota_cell: transconductance and pair headroom of one OTA
.include ../ip/pin_input.spice
.include ../ip/ptat_ref.spice
.include ../ip/trim_mirror.spice
.include ../ip/ota.spice
.include ../ip/cmfb.spice

.include pins.spice

* bias from the IP's own blocks at code 7, the G3 case of benches/ota.sp
xref vdd 0 eni enb iref ptat_ref
xtrim vdd 0 en iref trim0 trim1 trim2 trim3 pb_ota pb_in pb_fix eni enb trim_mirror

* inputs at the 0.40 V internal common mode
vp inp 0 dc 0.4 ac 0
vn inn 0 dc 0.4 ac 0
xdut vdd 0 inp inn outp outn pb_ota cmc ota
xcm vdd 0 outp outn vcm pb_ota cmc cmfb

* integrating caps as in the filter, and 1 F fixtures that short the outputs above 1 mHz
xca outp outn cap_cmim w=50.3u l=50.3u
xcb outn outp cap_cmim w=50.3u l=50.3u
xcp outp 0 cap_cmim w=25.85u l=25.85u
xcn outn 0 cap_cmim w=25.85u l=25.85u
cfp outp fp 1
cfn outn fn 1
vfp fp 0 dc 0 ac 0
vfn fn 0 dc 0 ac 0

.control
op
let vsd_mv = 1e3*min(v(xdut.s) - v(xdut.d1), v(xdut.s) - v(xdut.d2))
let vs_mv = 1e3*v(xdut.s)
let vout_cm_mv = 1e3*(v(outp) + v(outn))/2
print vs_mv vsd_mv vout_cm_mv

* differential input at 1 Hz, short-circuit output current
alter vp ac = 0.5
alter vn ac = -0.5
ac lin 1 1 1
let g_ns = 1e9*real(i(vfp) - i(vfn))/2
print g_ns
.endc
.end
