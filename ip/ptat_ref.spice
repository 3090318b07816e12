* ptat_ref: PTAT current reference with start-up and enable
.subckt ptat_ref VDD VSS EN IREF
* IREF sinks 7.7 nA (tt, 27 C), proportional to T, out of the trim master in trim_mirror

* enable inverter
* EN drives the low-active PMOS clamps directly. A second inverter would hold an NMOS
* gate at VDD while EN is low, and its gate tunnelling would be most of the off current.
xi1p ENB EN VDD VDD sg13_lv_pmos w=0.3u l=1u
xi1n ENB EN VSS VSS sg13_lv_nmos w=0.15u l=4u       $ off leak 40 pA at tt, 2 nA at ff, 70 C

* PMOS pair, 16:1 in size at 4:1 in current
* xm2 keeps its bulk at VDD, so VR = UT ln 4 (36 mV) with no slope factor.
xm1 PG PG VDD VDD sg13_lv_pmos w=0.5u l=10u         $ 3.9 nA, gm/ID 26
xm2 NC PG RS VDD sg13_lv_pmos w=8u ng=16 l=10u      $ 16 fingers of xm1, 15.6 nA, gm/ID 30
xr1 VDD RS VSS rppd w=0.5u l=203u b=25              $ 2.72 MOhm, 10.5k squares, 2650 um^2 of rppd

* NMOS mirror, 4:1 to the pair and 2:1 to IREF
* lv NMOS has gds/ID of 0.3 to 0.45 /V at every length, so each leg is a stack of three.
* The bottom devices are long so that their VDS stays near 4 UT at ff, 70 C.
xm3a NG NG VSS VSS sg13_lv_nmos w=1u ng=4 l=40u     $ gm/ID 21
xm3b NM NM NG VSS sg13_lv_nmos w=4u ng=4 l=16u      $ gm/ID 30
xm3c NC NC NM VSS sg13_lv_nmos w=4u ng=4 l=16u      $ gm/ID 30
xm4a N4A NG VSS VSS sg13_lv_nmos w=0.25u l=40u      $ one finger of xm3a
xm4b N4B NM N4A VSS sg13_lv_nmos w=1u l=16u
xm4c PG NC N4B VSS sg13_lv_nmos w=1u l=16u
xmoa NOA NG VSS VSS sg13_lv_nmos w=0.5u ng=2 l=40u  $ two fingers of xm3a
xmob NOB NM NOA VSS sg13_lv_nmos w=2u ng=2 l=16u
xmoc IREF NC NOB VSS sg13_lv_nmos w=2u ng=2 l=16u

* start-up
* KICK couples to VDD through xs1 and xs3, so the MIM cap holds it low through a supply
* ramp. xs4 is the only NMOS that stands off while the core runs, and it sits on KICK,
* not in a bias path.
xs1 NC KICK KS VDD sg13_lv_pmos w=0.3u l=4u         $ injects into the NMOS stack while KICK is low
xs2 KS ENB VDD VDD sg13_lv_pmos w=0.3u l=4u         $ no injection while EN is low
xs3 KICK PG VDD VDD sg13_lv_pmos w=1u l=10u         $ twice xm1, pulls KICK to VDD once the core runs
xs4 KICK VSS VSS VSS sg13_lv_nmos w=0.15u l=20u     $ leak pull-down, 20 pA at tt, 0.7 nA at ff, 70 C
xs5 VSS EN KICK VDD sg13_lv_pmos w=0.3u l=2u        $ EN low: KICK down to about |VT|
xcs KICK VSS cap_cmim w=10u l=10u                   $ 150 fF

* enable clamp
xc1 PG EN VDD VDD sg13_lv_pmos w=0.5u l=5u          $ long, so the off state leaks pA into PG

* estimated wire loads
cwpg PG VSS 3f
cwnc NC VSS 3f
cwng NG VSS 2f
cwrs RS VSS 5f
cwkick KICK VSS 2f
cwiref IREF VSS 5f
.ends ptat_ref
