* asclowpass testbench fixture: the IP on its pins, source impedances and sampling loads
.include pins.spice

* signal source impedance, 10 kOhm a side
rsp inp_src inp 10k
rsn inn_src inn 10k

xdut vdd 0 inp inn outp outn vcm en trim0 trim1 trim2 trim3 asclowpass

* sampling load, taken off by the sampling bench
.param cload=2p
cop outp 0 {cload}
con outn 0 {cload}
