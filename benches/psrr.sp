* asclowpass psrr: rejection of supply ripple at the differential and common-mode outputs, at the picked code
.include ../ip/asclowpass.spice
.include fixture.spice

vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5

.save v(outp) v(outn) v(vdd) i(vsup)
.tran 1u 15m 0 2u

.control
set wr_vecnames
set wr_singlescale
.include pick_code.ctl

* differential gain, then the ripple on VDD alone, at 50 Hz and 1 kHz
ac lin 1 50 50
let gain_now = mag(v(outp) - v(outn))
set gain_50 = "$&gain_now"
ac lin 1 1k 1k
let gain_now = mag(v(outp) - v(outn))
set gain_1k = "$&gain_now"

alter vp ac = 0
alter vn ac = 0
alter vripple ac = 1
ac lin 1 50 50
let ripple_now = mag(v(outp) - v(outn))
let ripple_cm_now = 0.5*mag(v(outp) + v(outn))
set ripple_50 = "$&ripple_now"
set ripple_cm_50 = "$&ripple_cm_now"
ac lin 1 1k 1k
let psrr_50_db = 20*log10($gain_50/$ripple_50)
let psrr_1k_db = 20*log10($gain_1k/mag(v(outp) - v(outn)))
let psrr_db = min(psrr_50_db, psrr_1k_db)
let cm_psrr_50_db = -20*log10($ripple_cm_50)
let cm_psrr_1k_db = -20*log10(0.5*mag(v(outp) + v(outn)))
print psrr_50_db psrr_1k_db psrr_db cm_psrr_50_db cm_psrr_1k_db
let gain_1k = $gain_1k
print psrr_1k_db gain_1k > psrr_ac.txt

* 40 mVpp of ripple at 1 kHz from 5 ms on, after start-up, for the transient check
* A 10 us step left errors of up to 4 dB at 70 dB of PSRR (1 uV at the output), 2 us about 1 dB.
* With 10 mVpp a mismatch sample at 88.5 dB (0.13 uV at the output) read 81.5 dB, and a 1 us
* step read 97.0 dB, so the residue was the solver's own resolution and not the record. 40 mVpp
* puts the output four times above it (87.8 dB) and is still small-signal.
alterparam ripple = 40m
reset
run
wrdata psrr.dat v(outp) v(outn) v(vdd)
.endc
.end
