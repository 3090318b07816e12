* a capacitor whose value is garbled
.subckt ota VDD VSS INP INN OUTP OUTN
X0 s VSS d1 INP sg13_lv_pmos w=5u l=30u
Cw0 INP s 1.0f
Cw1 INN s 1.3f
Cw2 INP d1 0.5f
Cw3 INN d2 0.45f
Cw4 INP d2 0.1f
Cw5 OUTP CMC 2e-15
Cw6 OUTN CMC 1.2x-15
Cw7 OUTP VSS 10f
Cw8 OUTN VSS 1.02e-14
Cw9 d1 VSS 3f
Cw10 d2 VSS
+ 3.25f
Cw11 INP INN 5f
Cw12 OUTP OUTN 4f
.ends ota
