* ptat_ref: PTAT current reference with start-up and enable
.subckt ptat_ref VDD VSS ENI ENB IREF
* IREF sinks 7.9 nA (tt, 27 C), proportional to T, out of the trim master in trim_mirror

* ENI and ENB come from the EN input stage in trim_mirror, and are the only enable nets here.
* Both swing from rail to rail at any level of EN, so the PG clamp and the series switches
* never conduct together.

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
* The switches are hv, each in its own n-well on its source. A thin-oxide switch with its gate
* at VSS tunnels out of PG and IREF with a current that follows VDD, and moved the reference
* 0.96% from 1.08 to 1.32 V at ff_wcs (0.62% with hv). With the well on VDD instead, an hv
* switch of this size passes only 0.1 to 0.4 nA at ss and 0 C.
xe3 NC ENB D2 D2 sg13_hv_pmos w=2u l=0.4u          $ 2 mV at ss, 0 C
xe4 N4C ENB PG PG sg13_hv_pmos w=2u l=0.4u         $ as xe3
xeo NOC ENB IREF IREF sg13_hv_pmos w=2u l=0.4u     $ as xe3
xc1 PG ENI VDD VDD sg13_hv_pmos w=0.3u l=2u         $ clamp, 0.2 pA into PG while off

* start-up
* KICK couples to VDD through xs1 and xs3, so the MIM cap holds it low through a supply
* ramp. xs2 lets xs1 inject only while ENB is low, and xs5 pulls KICK down while ENB is high,
* so the core also starts when EN rises on a steady supply.
xs1 NC KICK KS VDD sg13_lv_pmos w=0.3u l=4u         $ injects into the NMOS stack while KICK is low
xs2 KS ENB VDD VDD sg13_lv_pmos w=0.3u l=4u
xs3 KICK PG VDD VDD sg13_lv_pmos w=1u l=10u         $ pulls KICK to VDD once the core runs
xs4 KICK VSS VSS VSS sg13_lv_nmos w=0.15u l=20u     $ leak pull-down, 20 pA at tt, 0.7 nA at ff, 70 C
xs5 KICK ENB VSS VSS sg13_hv_nmos w=0.3u l=2u       $ EN low: KICK to VSS, 0.2 pA off
* xs6 is always off. Its leak pulls KICK below VDD while the core is off, so an operating point
* of the whole IP finds the reference running. Without it, the model bench's offset sweep at ss
* started from a dead reference.
xs6 VSS VDD KICK VDD sg13_lv_pmos w=0.3u l=2u        $ W/L of 0.15 against 0.1 in xs3
xcs KICK VSS cap_cmim w=10u l=10u                   $ 150 fF

* estimated wire loads
cwpg PG VSS 3f
cwnc NC VSS 3f
cwng NG VSS 2f
cwrs RS VSS 5f
cwkick KICK VSS 2f
cwiref IREF VSS 5f
.ends ptat_ref
