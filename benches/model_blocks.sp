* asclowpass model: block runs for the model's parameters, at the corner and the picked code
.include pins.spice

* bias from the IP's own blocks at the code, one set for each group of copies below
* Thin-oxide gates tunnel from the bias lines, and a few hundred pA more on a master moves its
* current by a percent. Each set therefore carries exactly the gates of the IP: three OTAs and
* both CMFBs on PB_OTA, G1 alone on PB_IN and the buffer on PB_FIX. The two spare OTAs sit on
* one CMC each, so that every CMFB steers two OTAs as in the IP. The model bench starts every copy
* from its counterpart's node voltages in the whole IP (.nodeset), because from scratch the
* operating point of three references found none running at ss.
.subckt model_bias vdd vss en trim0 trim1 trim2 trim3 pb_ota pb_in pb_fix cmc_g3 cmc_g1 quiet
xref vdd vss eni enb iref ptat_ref
xtrim vdd vss en iref trim0 trim1 trim2 trim3 pb_ota pb_in pb_fix eni enb trim_mirror
xsg3 vdd vss quiet quiet quiet quiet pb_ota cmc_g3 ota
xsg1 vdd vss quiet quiet quiet quiet pb_ota cmc_g1 ota
.ends model_bias

.param vcm_in=0.4
vquiet quiet 0 dc {vcm_in}
xbias vdd 0 en trim0 trim1 trim2 trim3 pb_ota pb_in pb_fix cmc3 cmc1 quiet model_bias
xbiasd vdd 0 en trim0 trim1 trim2 trim3 pb_ota_dc pb_in_dc pb_fix_dc cmc3d cmc1d quiet model_bias
xbiasn vdd 0 en trim0 trim1 trim2 trim3 pb_ota_noise pb_in_noise pb_fix_noise cmc3n cmc1n quiet model_bias

* OTA as G2 to G4: inputs at the internal common mode, outputs to AC ground through 1 F
* The 1 F parts are open at DC, so the CMFB still sets the output common mode.
vp3 inp3 0 dc {vcm_in} ac 0
vn3 inn3 0 dc {vcm_in} ac 0
xg3 vdd 0 inp3 inn3 outp3 outn3 pb_ota cmc3 ota
xcm3 vdd 0 outp3 outn3 vcm pb_ota cmc3 cmfb
cfp3 outp3 fp3 1
cfn3 outn3 fn3 1
vfp3 fp3 0 dc 0 ac 0
vfn3 fn3 0 dc 0 ac 0

* OTA as G1: inputs at VDD/2, fed from PB_IN
vp1 inp1 0 dc {vdd/2} ac 0
vn1 inn1 0 dc {vdd/2} ac 0
xg1 vdd 0 inp1 inn1 outp1 outn1 pb_in cmc1 ota
xcm1 vdd 0 outp1 outn1 vcm pb_ota cmc1 cmfb
cfp1 outp1 fp1 1
cfn1 outn1 fn1 1
vfp1 fp1 0 dc 0 ac 0
vfn1 fn1 0 dc 0 ac 0

* DC transfer: outputs shorted through a 0 V source, whose current is the differential
* output current, while the CMFB still holds their common mode
vdiff vd 0 dc 0
vcm3 cm3 0 dc {vcm_in}
vcm1 cm1 0 dc {vdd/2}
ep3 inp3d cm3 vd 0 0.5
en3 inn3d cm3 vd 0 -0.5
ep1 inp1d cm1 vd 0 0.5
en1 inn1d cm1 vd 0 -0.5
xg3d vdd 0 inp3d inn3d outp3d outn3d pb_ota_dc cmc3d ota
xcm3d vdd 0 outp3d outn3d vcm pb_ota_dc cmc3d cmfb
vsh3 outp3d outn3d dc 0
xg1d vdd 0 inp1d inn1d outp1d outn1d pb_in_dc cmc1d ota
xcm1d vdd 0 outp1d outn1d vcm pb_ota_dc cmc1d cmfb
vsh1 outp1d outn1d dc 0

* noise: the same two cases, loaded by noiseless 10 MOhm so the output has a transfer to refer from
vpn3 inp3n 0 dc {vcm_in} ac 0.5
vnn3 inn3n 0 dc {vcm_in} ac -0.5
xg3n vdd 0 inp3n inn3n outp3n outn3n pb_ota_noise cmc3n ota
xcm3n vdd 0 outp3n outn3n vcm pb_ota_noise cmc3n cmfb
rlp3 outp3n lp3 10meg noisy=0
rln3 outn3n ln3 10meg noisy=0
clp3 lp3 0 1
cln3 ln3 0 1
vpn1 inp1n 0 dc {vdd/2} ac 0.5
vnn1 inn1n 0 dc {vdd/2} ac -0.5
xg1n vdd 0 inp1n inn1n outp1n outn1n pb_in_noise cmc1n ota
xcm1n vdd 0 outp1n outn1n vcm pb_ota_noise cmc1n cmfb
rlp1 outp1n lp1 10meg noisy=0
rln1 outn1n ln1 10meg noisy=0
clp1 lp1 0 1
cln1 ln1 0 1

* buffer with its sampling load, inputs at the internal common mode
vpb inpb 0 dc {vcm_in} ac 0.5
vnb innb 0 dc {vcm_in} ac -0.5
xbuf vdd 0 inpb innb outpb outnb pb_fix sf_buffer
cbp outpb 0 2p
cbn outnb 0 2p

* spare buffers, so that PB_FIX of the other two sets carries its load as well
xbufd vdd 0 quiet quiet outpbd outnbd pb_fix_dc sf_buffer
xbufn vdd 0 quiet quiet outpbn outnbn pb_fix_noise sf_buffer

.control
set wr_vecnames
set wr_singlescale

* operating point
op
let idd_na = -i(vsup)*1e9
let cm3_out = (v(outp3) + v(outn3))/2
let cm1_out = (v(outp1) + v(outn1))/2
print idd_na cm3_out cm1_out

* transconductance, input admittance and the gains of the noise copies and the buffer
alter vp3 ac = 0.5
alter vn3 ac = -0.5
alter vp1 ac = 0.5
alter vn1 ac = -0.5
ac dec 10 1 100k
let g3 = (i(vfp3) - i(vfn3))/2
let g1 = (i(vfp1) - i(vfn1))/2
let yin3 = (-i(vp3) + i(vn3))/2
let yin1 = (-i(vp1) + i(vn1))/2
let a3n = v(outp3n) - v(outn3n)
let a1n = v(outp1n) - v(outn1n)
let abuf = v(outpb) - v(outnb)
wrdata model_ac.dat g3 g1 yin3 yin1 a3n a1n abuf

* output admittance of one output, inputs quiet
alter vp3 ac = 0
alter vn3 ac = 0
alter vp1 ac = 0
alter vn1 ac = 0
alter vfp3 ac = 0.5
alter vfn3 ac = -0.5
ac dec 10 1 100k
let yout3 = (i(vfn3) - i(vfp3))/2
wrdata model_yout.dat yout3

* large-signal transfer, swept outward from zero on each side
* Each sweep starts from the easy operating point at zero input, because at 1.08 V a sweep
* that starts at one end can lose convergence on its way across.
dc vdiff 0 0.2 0.004
let id3 = i(vsh3)
let id1 = i(vsh1)
wrdata model_dc_up.dat id3 id1
dc vdiff 0 -0.2 -0.004
let id3 = i(vsh3)
let id1 = i(vsh1)
wrdata model_dc_down.dat id3 id1

* output noise of each block; the AC run above gives its gain
noise v(outp3n,outn3n) vpn3 dec 10 1 10k
print onoise_total
setplot previous
wrdata model_noise_g3.dat onoise_spectrum
noise v(outp1n,outn1n) vpn1 dec 10 1 10k
setplot previous
wrdata model_noise_g1.dat onoise_spectrum
noise v(outpb,outnb) vpb dec 10 1 10k
setplot previous
wrdata model_noise_buf.dat onoise_spectrum
.endc
.end
