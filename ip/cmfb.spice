* cmfb: differential-difference weak-inversion common-mode sense, SG13G2

.subckt cmfb VDD VSS OUTP OUTN VCM PB CMC

* tail bias, 2.6 nA
* 1/110 um from PB; the NMOS diode 1/40 um sits at V_GS 0.14 V (tt), still 2.6 U_T at ff and 70 C
xpb NB PB VDD VDD sg13_lv_pmos w=1u l=110u
xnb NB NB VSS VSS sg13_lv_nmos w=1u l=40u

* tails, 5.5 nA each, two fingers of the bias diode
xta TA NB VSS VSS sg13_lv_nmos w=2u l=40u ng=2
xtb TB NB VSS VSS sg13_lv_nmos w=2u l=40u ng=2

* sense pairs, OUTP and OUTN each against VCM
* Separate tails make the summed current exactly independent of a differential swing in weak inversion.
* The VCM-side drains feed the CMC diode directly, so no mirror node adds a pole in the loop.
* 2/2 um runs at gm/ID 32, deep in weak inversion; its mismatch only moves the common mode.
xsa1 VDD OUTP TA VSS sg13_lv_nmos w=2u l=2u
xsa2 CMC VCM TA VSS sg13_lv_nmos w=2u l=2u
xsb1 VDD OUTN TB VSS sg13_lv_nmos w=2u l=2u
xsb2 CMC VCM TB VSS sg13_lv_nmos w=2u l=2u

* CMC diode, the OTAs' steered sources at half its W/L, so that each carries half the VCM-side current (about 2.3 nA at tt)
xd CMC CMC VDD VDD sg13_lv_pmos w=0.15u l=40u

* estimated wire loads
cwta TA VSS 2f
cwtb TB VSS 2f
cwnb NB VSS 2f
.ends cmfb
