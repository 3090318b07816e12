* trim_mirror: 4-bit binary trim and the three bias masters
.subckt trim_mirror VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 PB_OTA PB_IN PB_FIX
* IREF sources the trim master current, 7.7 nA (tt, 27 C), into ptat_ref

* trim master and units
* A unit is w=0.75u l=30u at 0.39 nA, V_SG 0.27 V at tt, 27 C and 0.19 V at ff, 70 C.
xmt IREF IREF VDD VDD sg13_lv_pmos w=15u ng=20 l=30u $ 20 units
xu UD IREF VDD VDD sg13_lv_pmos w=10.5u ng=14 l=30u $ 14 units, always on
xb0 UD G0 VDD VDD sg13_lv_pmos w=0.75u l=30u
xb1 UD G1 VDD VDD sg13_lv_pmos w=1.5u ng=2 l=30u
xb2 UD G2 VDD VDD sg13_lv_pmos w=3u ng=4 l=30u
xb3 UD G3 VDD VDD sg13_lv_pmos w=6u ng=8 l=30u

* unit cascode
* UD sits 0.15 V below VDD. An off unit then has almost no gate-drain tunnelling or
* junction leak, and the unit currents do not move with the supply. The gate is on
* PB_FIX because that master does not depend on the code.
xcas SUM PB_FIX UD VDD sg13_lv_pmos w=8u l=2u       $ gm/ID 31, V_SG 0.25 V at 8 nA

* bit switches
* TRIMn high ties Gn to IREF, low pulls Gn to VDD. Pass and pull-up devices are equal, so
* one off leak (7 pA at ff, 70 C) reaches IREF for each bit whatever the code. The
* inverters swing down to VLOW, not VSS, because a pass gate at VSS tunnels tens of pA
* out of IREF, and that current moves with the supply.
xi0p T0N TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=1u
xi0n T0N TRIM0 VLOW VSS sg13_lv_nmos w=0.15u l=4u
xp0 G0 T0N IREF VDD sg13_lv_pmos w=0.15u l=4u
xr0 G0 TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=4u
xi1p T1N TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=1u
xi1n T1N TRIM1 VLOW VSS sg13_lv_nmos w=0.15u l=4u
xp1 G1 T1N IREF VDD sg13_lv_pmos w=0.15u l=4u
xr1 G1 TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=4u
xi2p T2N TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=1u
xi2n T2N TRIM2 VLOW VSS sg13_lv_nmos w=0.15u l=4u
xp2 G2 T2N IREF VDD sg13_lv_pmos w=0.15u l=4u
xr2 G2 TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=4u
xi3p T3N TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=1u
xi3n T3N TRIM3 VLOW VSS sg13_lv_nmos w=0.15u l=4u
xp3 G3 T3N IREF VDD sg13_lv_pmos w=0.15u l=4u
xr3 G3 TRIM3 VDD VDD sg13_lv_pmos w=0.15u l=4u

* low rail for the inverters, about VDD - 0.76 V
xva VLOW_A VLOW_A VDD VDD sg13_lv_pmos w=0.15u l=20u
xvb VLOW VLOW VLOW_A VDD sg13_lv_pmos w=0.15u l=20u
xvn VLOW FIX_A VSS VSS sg13_lv_nmos w=0.3u l=60u    $ one finger of xnfa, 1.2 nA

* NMOS finger: bottom w=0.3u l=60u, middle w=0.5u l=20u, top w=0.15u l=6u, 1.15 nA
* lv NMOS has gds/ID of 0.3 to 0.45 /V at every length, so each leg is a stack of three.
* The bottom devices are long so that their VDS stays near 4 UT at ff, 70 C, and the
* top devices are narrow to cut gate-drain tunnelling into the diode nodes.

* unit sum, 7 fingers
xnsa SUM_A SUM_A VSS VSS sg13_lv_nmos w=2.1u ng=7 l=60u $ gm/ID 26
xnsb SUM_B SUM_B SUM_A VSS sg13_lv_nmos w=3.5u ng=7 l=20u
xnsc SUM SUM SUM_B VSS sg13_lv_nmos w=1.05u ng=7 l=6u

* PB_OTA sink, 13 fingers
xnoa OTA_A SUM_A VSS VSS sg13_lv_nmos w=3.9u ng=13 l=60u
xnob OTA_B SUM_B OTA_A VSS sg13_lv_nmos w=6.5u ng=13 l=20u
xnoc PB_OTA SUM OTA_B VSS sg13_lv_nmos w=1.95u ng=13 l=6u

* PB_IN sink, 14 fingers (14/13 = 1.077)
xnia IN_A SUM_A VSS VSS sg13_lv_nmos w=4.2u ng=14 l=60u
xnib IN_B SUM_B IN_A VSS sg13_lv_nmos w=7u ng=14 l=20u
xnic PB_IN SUM IN_B VSS sg13_lv_nmos w=2.1u ng=14 l=6u

* PB_FIX: 6 units into 2 fingers, 13 fingers out
xuf FIX_D IREF VDD VDD sg13_lv_pmos w=4.5u ng=6 l=30u
xnfa FIX_A FIX_A VSS VSS sg13_lv_nmos w=0.6u ng=2 l=60u
xnfb FIX_B FIX_B FIX_A VSS sg13_lv_nmos w=1u ng=2 l=20u
xnfc FIX_D FIX_D FIX_B VSS sg13_lv_nmos w=0.3u ng=2 l=6u
xnxa FIXO_A FIX_A VSS VSS sg13_lv_nmos w=3.9u ng=13 l=60u
xnxb FIXO_B FIX_B FIXO_A VSS sg13_lv_nmos w=6.5u ng=13 l=20u
xnxc PB_FIX FIX_D FIXO_B VSS sg13_lv_nmos w=1.95u ng=13 l=6u

* masters, 15 nA at V_SG 0.39 V (tt, 27 C)
xmo PB_OTA PB_OTA VDD VDD sg13_lv_pmos w=1u l=20u
xmi PB_IN PB_IN VDD VDD sg13_lv_pmos w=1u l=20u
xmf PB_FIX PB_FIX VDD VDD sg13_lv_pmos w=1u l=20u

* estimated wire loads
cwud UD VSS 5f
cwsum SUM VSS 3f
cwfix FIX_D VSS 2f
cwlow VLOW VSS 3f
cwota PB_OTA VSS 5f
cwin PB_IN VSS 5f
cwpbf PB_FIX VSS 5f
.ends trim_mirror
