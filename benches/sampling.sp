* asclowpass sampling: each output through a transmission gate onto 2 pF at 8 kS/s, against a fixed 2 pF
.include ../ip/asclowpass.spice
.include fixture.spice

* Three runs of one filter: into a fixed 2 pF as in fixture.spice, then sampled with the hold
* capacitor reset to VSS, then sampled with it keeping its last sample. One filter a run keeps
* the operating point that of every other filter bench.
.param sampled=0 rst_on=1
.param tclk=2m period=125u track=62.5u edge=10n

* the tone of the thd bench, 60 mVpp differential at 250 Hz, through the fixture's 10 kOhm
vp inp_src mid sin(0 15m 250 0 0 0) ac 0.5
vn inn_src mid sin(0 -15m 250 0 0 0) ac -0.5

* ADC clock buffers on the ramped supply
* The clocks come from inverters on VDD, as the ADC's own would. Pulse sources straight onto the
* switch gates stood at full level while VDD was still 0 V, and the initial operating point of
* both sampled runs then converged only through ngspice's transient fallback.
.subckt clock_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends clock_inverter

* transmission gates onto the hold capacitors, closed until the first opening at tclk + track
vtrk trk_src 0 pulse({(1-sampled)*vdd} {vdd} {tclk+track} {edge} {edge} {period-track-edge} {period})
xtrk trk_src trk vdd 0 clock_inverter
xtrkb trk trkb vdd 0 clock_inverter
xswnp outp trk holdp 0 sg13_lv_nmos w=1u l=0.13u ng=1
xswpp outp trkb holdp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xswnn outn trk holdn 0 sg13_lv_nmos w=1u l=0.13u ng=1
xswpn outn trkb holdn vdd sg13_lv_pmos w=1u l=0.13u ng=1
chp holdp 0 2p
chn holdn 0 2p

* reset to VSS from 2 us after each opening to 0.5 us before the gate closes again
* Into the fixed load the reset stays on, so that the open hold nodes still have a DC path.
vrst rst_src 0 pulse({sampled*vdd} {sampled*(1-rst_on)*vdd} {tclk+track+2u} {edge} {edge}
+ {period-track-2.5u-2*edge} {period})
xrst rst_src rst vdd 0 clock_inverter
xrstp holdp rst 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrstn holdn rst 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.save v(vdd) i(vsup) v(outp) v(outn) v(trk) v(holdp) v(holdn) v(xdut.yp) v(xdut.yn)
.tran 2u 7m 0 5u

.control
set wr_vecnames
set wr_singlescale
.include pick_code.ctl
run
wrdata sampling_fixed.dat v(outp) v(outn) v(xdut.yp) v(xdut.yn)

alterparam sampled = 1
alterparam cload = 1e-18
reset
run
wrdata sampling_reset.dat v(trk) v(holdp) v(holdn) v(xdut.yp) v(xdut.yn)

alterparam rst_on = 0
reset
run
wrdata sampling_keep.dat v(trk) v(holdp) v(holdn) v(xdut.yp) v(xdut.yn)
.endc
.end
