* buffer: sf_buffer gain, pole, operating point, headroom and noise into 2 pF loads
.include ../ip/pin_input.spice
.include ../ip/ptat_ref.spice
.include ../ip/trim_mirror.spice
.include ../ip/sf_buffer.spice

.include pins.spice

* PB_FIX from the IP's own bias blocks, code 7; the buffer's current is sensed apart
vidd vdd vdd_buffer 0
xref vdd 0 eni enb iref ptat_ref
xtrim vdd 0 en iref trim0 trim1 trim2 trim3 pb_ota pb_in pb eni enb trim_mirror

* inputs at the internal common mode (VCM of the pins) through 10 kOhm
vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0 ac -0.5
rinp sp inp 10k
rinn sn inn 10k

xdut vdd_buffer 0 inp inn outp outn pb sf_buffer

* sampling loads
cloadp outp 0 2p
cloadn outn 0 2p

.control
op
let vout_cm = (v(outp) + v(outn))/2
let idd_na = i(vidd)*1e9
print vout_cm idd_na

* headroom at the top of the signal swing
alter vvcm dc=0.425
op
let top = v(outp)
if v(outn) > top
  let top = v(outn)
end
let headroom_mv = (v(vdd) - top)*1e3
print headroom_mv
alter vvcm dc=0.4

ac dec 50 1 10meg
let response = mag(v(outp) - v(outn))
meas ac gain find response at=100
let normalized = response/response[0]
meas ac pole_hz when normalized=0.70711 fall=1
let pole_khz = pole_hz/1e3
print gain pole_khz

* the integrated noise plot is the current one after noise
noise v(outp,outn) vinp dec 50 1 1k
let noise_uvrms = onoise_total*1e6
print noise_uvrms
.endc
.end
