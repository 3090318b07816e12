* asclowpass lowpass: 100 Hz and 10 kHz tones through the whole IP, mid code
.include ../ip/asclowpass.spice
.include fixture.spice

* two tones, 20 mVpp differential each, split across the two sides
.param apass=20m astop=20m
vp1 inp_src p1 sin(0 {apass/4} 100 0 0 0)
vp2 p1 mid sin(0 {astop/4} 10k 0 0 0)
vn1 inn_src n1 sin(0 {-apass/4} 100 0 0 0)
vn2 n1 mid sin(0 {-astop/4} 10k 0 0 0)

.save v(outp) v(outn) v(inp_src) v(inn_src)
.tran 2u 26m 0 4u

.control
run
set wr_vecnames
set wr_singlescale
wrdata lowpass.dat v(outp) v(outn) v(inp_src) v(inn_src)
.endc
.end
