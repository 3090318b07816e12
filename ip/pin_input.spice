* pin_input: Schmitt-trigger input stage of a static pin, full-swing complementary outputs
.subckt pin_input VDD VSS IN OUT OUTB

* Schmitt trigger
* Every device is thick oxide, so the pin draws no gate current. At ss and 0 C VDD lies below
* the sum of the two hv thresholds and the stage switches in weak inversion, so it is slow
* there, and a ramp of a volt a millisecond already shifts its thresholds; the sizes come from
* DC sweeps (bench pin_input). Long inputs keep the stage's own current under 15 nA at ff and
* 70 C with the pin parked just above V_IL, where the rest of the IP is on, and under 30 nA just
* below V_IH, where it is off.
xn1 NX IN VSS VSS sg13_hv_nmos w=0.3u l=20u      $ W/L 1/67, sets V_IH
xn2 S IN NX VSS sg13_hv_nmos w=0.3u l=20u        $ as xn1
xnf VDD S NX VSS sg13_hv_nmos w=0.3u l=120u      $ feedback, 6 times weaker than xn1
xp1 PX IN VDD VDD sg13_hv_pmos w=0.3u l=8u       $ W/L 1/27, stronger than xn1 for hv PMOS
xp2 S IN PX VDD sg13_hv_pmos w=0.3u l=8u         $ as xp1
xpf VSS S PX VDD sg13_hv_pmos w=0.3u l=120u      $ feedback, 15 times weaker than xp1

* output inverters
* S stays at a rail for any pin level outside the switching instant, so these draw no
* static current. OUT follows the pin and OUTB is its inverse.
xa1 OUT S VDD VDD sg13_hv_pmos w=0.3u l=2u      $ l=2u for 0.2 pA off
xa2 OUT S VSS VSS sg13_hv_nmos w=0.3u l=2u
xb1 OUTB OUT VDD VDD sg13_hv_pmos w=0.3u l=2u
xb2 OUTB OUT VSS VSS sg13_hv_nmos w=0.3u l=2u

* estimated wire loads
cws S VSS 1f
cwout OUT VSS 2f
cwoutb OUTB VSS 2f
.ends pin_input
