* asclowpass lowpass: 100 Hz and 10 kHz tones through the whole IP, at the picked code
.include ../ip/asclowpass.spice
.include fixture.spice

* two tones, 20 mVpp differential each, split across the two sides
.param apass=20m astop=20m
vp1 inp_src p1 sin(0 {apass/4} 100 0 0 0) ac 0.5
vp2 p1 mid sin(0 {astop/4} 10k 0 0 0)
vn1 inn_src n1 sin(0 {-apass/4} 100 0 0 0) ac -0.5
vn2 n1 mid sin(0 {-astop/4} 10k 0 0 0)

.save v(outp) v(outn) v(inp_src) v(inn_src) v(vdd) i(vsup)
.tran 2u 26m 0 4u

.control
.include pick_code.ctl
run
set wr_vecnames
set wr_singlescale
wrdata lowpass.dat v(outp) v(outn) v(inp_src) v(inn_src)
.endc
.end
