* sf_buffer: PMOS source-follower output buffer, SG13G2

.subckt sf_buffer VDD VSS INP INN OUTP OUTN PB

* followers, each in its own n-well with bulk at source
* 20/10 um from the L = 10 um pmos table: 20 nA at W/L = 2 gives V_SG of 0.27 V at tt and 27 C, and 200 um^2 keeps dVT and flicker noise low
xmfp VSS INP OUTP OUTP sg13_lv_pmos w=20u l=10u ng=1
xmfn VSS INN OUTN OUTN sg13_lv_pmos w=20u l=10u ng=1

* current sources
* 1.4/20 um is 1.4 times the PB master (about 20 nA) at the master's length, at gm/ID of about 18 from the table
xmcp OUTP PB VDD VDD sg13_lv_pmos w=1.4u l=20u ng=1
xmcn OUTN PB VDD VDD sg13_lv_pmos w=1.4u l=20u ng=1

* estimated wire loads
cwop OUTP VSS 5f
cwon OUTN VSS 5f
cwpb PB VSS 5f
.ends sf_buffer
