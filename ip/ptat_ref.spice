* ptat_ref: PTAT current reference with start-up and enable
.subckt ptat_ref VDD VSS EN IREF
* IREF sinks 7.9 nA (tt, 27 C), proportional to T, out of the trim master in trim_mirror

* enable inverter
* EN drives the low-active PMOS clamps directly, so no NMOS gate sits at VDD while EN is low.
* The pull-down is a long stack because an lv NMOS at V_GS = 0 leaks about 40 nA a square at
* ff and 70 C, and this one stands across the supply while EN is low.
xi1p ENB EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xi1n ENB EN ENS VSS sg13_lv_nmos w=0.15u l=80u
xi1m ENS EN VSS VSS sg13_lv_nmos w=0.15u l=80u

* PMOS pair, 16:1 in size at 4:1 in current
* xm2 keeps its bulk at VDD, so VR = UT ln 4 (36 mV) with no slope factor. Both devices are
* built from equal 0.5/40 um fingers. xm1 is 40 um^2 for 0.36 mV of offset sigma against the
* 36 mV. Length rather than width buys that area, because the gate-drain tunnelling of xm2
* into PG grows with its width and moves I_B with the supply (0.9% at ff with 32 um).
xm1 PG PG VDD VDD sg13_lv_pmos w=1u ng=2 l=40u      $ 4 nA
xm2 D2 PG RS VDD sg13_lv_pmos w=16u ng=32 l=40u     $ 16 nA
xr1 VDD RS VSS rppd w=0.5u l=219u b=25          $ centres the trim range between ss_bcs and ff_wcs

* NMOS mirror, 4:1 to the pair and 2:1 to IREF
* lv NMOS has gds/ID of 0.3 to 0.45 /V at every length, so each leg is a stack of three.
* The bottom devices set the matching. They keep the old current density (0.25/40 um at
* 3.9 nA) so that V_GS and the bottom V_DS stay up at ff and 70 C, and grow by length and
* width together to 160 um^2 a finger.
xm3a NG NG VSS VSS sg13_lv_nmos w=4u ng=4 l=160u
xm3b NM NM NG VSS sg13_lv_nmos w=4u ng=4 l=16u      $ gm/ID 30
xm3c NC NC NM VSS sg13_lv_nmos w=4u ng=4 l=16u      $ gm/ID 30
xm4a N4A NG VSS VSS sg13_lv_nmos w=1u l=160u        $ one finger of xm3a
xm4b N4B NM N4A VSS sg13_lv_nmos w=1u l=16u
xm4c N4C NC N4B VSS sg13_lv_nmos w=1u l=16u
xmoa NOA NG VSS VSS sg13_lv_nmos w=2u ng=2 l=160u   $ two fingers of xm3a
xmob NOB NM NOA VSS sg13_lv_nmos w=2u ng=2 l=16u
xmoc NOC NC NOB VSS sg13_lv_nmos w=2u ng=2 l=16u

* enable switches
* With EN low the NMOS legs would stand off under VDD (PG is clamped, IREF hangs on the trim
* master diode) and leak nA at ff and 70 C. A PMOS in series cuts each leg. xe3 also lets
* the drain of xm2 rise, because with PG at VDD and the drain at VSS it tunnels 0.6 nA.
* The switches are small, since their gates at VSS tunnel out of PG and IREF while EN is high.
xe3 NC ENB D2 VDD sg13_lv_pmos w=0.15u l=1u
xe4 N4C ENB PG VDD sg13_lv_pmos w=0.15u l=1u
xeo NOC ENB IREF VDD sg13_lv_pmos w=0.15u l=1u
* With EN low the gate of the clamp at VSS tunnels from VDD into the EN pin, 0.9 nA at ff,
* 70 C with w=0.5u l=5u, so the clamp is small.
xc1 PG EN VDD VDD sg13_lv_pmos w=0.15u l=1u

* start-up
* KICK couples to VDD through xs1 and xs3, so the MIM cap holds it low through a supply
* ramp. xs2 lets xs1 inject only while EN is high, and xs5 pulls KICK down while EN is low,
* so the core also starts when EN rises on a steady supply.
xs1 NC KICK KS VDD sg13_lv_pmos w=0.3u l=4u         $ injects into the NMOS stack while KICK is low
xs2 KS ENB VDD VDD sg13_lv_pmos w=0.3u l=4u
xs3 KICK PG VDD VDD sg13_lv_pmos w=1u l=10u         $ pulls KICK to VDD once the core runs
xs4 KICK VSS VSS VSS sg13_lv_nmos w=0.15u l=20u     $ leak pull-down, 20 pA at tt, 0.7 nA at ff, 70 C
xs5 VSS EN KICK VDD sg13_lv_pmos w=0.3u l=2u        $ EN low: KICK down to about |VT|
xcs KICK VSS cap_cmim w=10u l=10u                   $ 150 fF

* estimated wire loads
cwpg PG VSS 3f
cwnc NC VSS 3f
cwng NG VSS 2f
cwrs RS VSS 5f
cwkick KICK VSS 2f
cwiref IREF VSS 5f
.ends ptat_ref
