* trim_mirror: 4-bit multiplicative trim, enable and the three bias masters
.subckt trim_mirror VDD VSS EN IREF TRIM0 TRIM1 TRIM2 TRIM3 PB_OTA PB_IN PB_FIX ENI ENB
* IREF sources the trim master current, 7.9 nA (tt, 27 C), into ptat_ref.
* I_B = IREF (19 + code[1:0])/20 (21 + 10 TRIM3)/(17 - 3 TRIM2) (13/11), 10.6 to 21.9 nA at tt.

* input stages
* Each pin has its own Schmitt trigger, and only the stage's rail-to-rail outputs reach a gate.
* A pin between the rails then still gives exactly one state: a trim bit's pass device and
* pull-up are never on together, and the enable clamps never fight the running bias. ENI and
* ENB also serve ptat_ref.
xpen VDD VSS EN ENI ENB pin_input
xpt0 VDD VSS TRIM0 T0 T0B pin_input
xpt1 VDD VSS TRIM1 T1 T1B pin_input
xpt2 VDD VSS TRIM2 T2 T2B pin_input
xpt3 VDD VSS TRIM3 T3 T3B pin_input

* master clamps, holding every master at VDD while EN is low
xclo PB_OTA ENI VDD VDD sg13_hv_pmos w=0.3u l=2u  $ 0.2 pA into the master while off
xcli PB_IN ENI VDD VDD sg13_hv_pmos w=0.3u l=2u   $ as xclo
xclf PB_FIX ENI VDD VDD sg13_hv_pmos w=0.3u l=2u  $ as xclo

* PMOS unit: w=0.75u l=30u, 0.4 nA in the master
* Every trimmed array sums through a cascode on PB_FIX, which holds the unit drains 0.15 V
* below VDD. An off unit then has almost no gate-drain tunnelling or junction leak, and the
* unit currents do not move with the supply.

* fine stage: 19 units and TRIM0, 2 TRIM1
xmt IREF IREF VDD VDD sg13_lv_pmos w=15u ng=20 l=30u $ 20 units
xu1 UD1 IREF VDD VDD sg13_lv_pmos w=14.25u ng=19 l=30u
xb0 UD1 G0 VDD VDD sg13_lv_pmos w=0.75u l=30u
xb1 UD1 G1 VDD VDD sg13_lv_pmos w=1.5u ng=2 l=30u
xcs1 SUM1 PB_FIX UD1 VDD sg13_lv_pmos w=8u l=2u

* coarse stage: TRIM2 takes 3 of 17 units out of the diode (17/14), TRIM3 adds 10 to the
* 21 output units (31/21). Both bits act in one mirror, on opposite sides, so the factors
* multiply and only one NMOS fold follows the fine stage.
xd2 PD2 PD2 VDD VDD sg13_lv_pmos w=10.5u ng=14 l=30u
xb2 PD2 G2 VDD VDD sg13_lv_pmos w=2.25u ng=3 l=30u
xu2 UD2 PD2 VDD VDD sg13_lv_pmos w=15.75u ng=21 l=30u
xb3 UD2 G3 VDD VDD sg13_lv_pmos w=7.5u ng=10 l=30u
xcs2 SUM2 PB_FIX UD2 VDD sg13_lv_pmos w=8u l=2u

* bit switches
* Tn high ties Gn to its stage's diode, low pulls Gn to VDD. Pass and pull-up devices are
* equal, so one off leak reaches the diode for each bit whatever the code. They are hv, so the
* pass gates can swing to VSS without tunnelling out of the diode. Each pass device has its
* n-well on Gn, which is the higher side when it is off and its source when it is on. With the
* well on VDD the body effect cut its conductance 40 times at ss and 0 C, and the operating
* point of the bias bench fell into a dead trim at 7 of the 16 codes there.
xp0 G0 T0B IREF G0 sg13_hv_pmos w=0.3u l=2u       $ 0.2 pA off, 0.05% of a unit
xr0 G0 T0 VDD VDD sg13_hv_pmos w=0.3u l=2u        $ equal to xp0
xp1 G1 T1B IREF G1 sg13_hv_pmos w=0.3u l=2u
xr1 G1 T1 VDD VDD sg13_hv_pmos w=0.3u l=2u
* TRIM2's units sit in the diode and must be on while TRIM2 is low, so the pass gate takes
* T2 and the pull-up T2B.
xp2 G2 T2 PD2 G2 sg13_hv_pmos w=0.3u l=2u
xr2 G2 T2B VDD VDD sg13_hv_pmos w=0.3u l=2u
xp3 G3 T3B PD2 G3 sg13_hv_pmos w=0.3u l=2u
xr3 G3 T3 VDD VDD sg13_hv_pmos w=0.3u l=2u

* NMOS finger: bottom w=0.15u l=120u, middle w=0.5u l=20u, top w=0.15u l=6u, 1.15 nA
* lv NMOS has gds/ID of 0.3 to 0.45 /V at every length, so each leg is a stack of three.
* The bottom devices are narrow and long so that their VDS stays above 4 UT at ff, 70 C.
* With 0.3/60 um it fell to 2.6 UT, where a few mV of cascode error moved each 1:1 stage by
* 0.7%, more at low codes, and squeezed the fine steps at ff. The top devices are narrow to
* cut gate-drain tunnelling into the diode nodes.
* Every NMOS leg that hangs from a PMOS diode has a PMOS switch in series, off while EN is
* low, because an off lv NMOS still leaks nA at ff and 70 C and the diode would copy it.
* The switches are hv with the bulk on the source, as in ptat_ref, so that no gate current
* leaves the diode nodes while ENB sits at VSS.

* fine sum into the TRIM2 stage, 7 fingers each
xn1a S1A S1A VSS VSS sg13_lv_nmos w=1.05u ng=7 l=120u
xn1b S1B S1B S1A VSS sg13_lv_nmos w=3.5u ng=7 l=20u
xn1c SUM1 SUM1 S1B VSS sg13_lv_nmos w=1.05u ng=7 l=6u
xo1a O1A S1A VSS VSS sg13_lv_nmos w=1.05u ng=7 l=120u
xo1b O1B S1B O1A VSS sg13_lv_nmos w=3.5u ng=7 l=20u
xo1c O1C SUM1 O1B VSS sg13_lv_nmos w=1.05u ng=7 l=6u
xe1 O1C ENB PD2 PD2 sg13_hv_pmos w=8u l=0.4u      $ as xeo

* trimmed sum, 11 fingers, split into PB_OTA (13) and PB_IN (14, 1.077)
xn3a S3A S3A VSS VSS sg13_lv_nmos w=1.65u ng=11 l=120u
xn3b S3B S3B S3A VSS sg13_lv_nmos w=5.5u ng=11 l=20u
xn3c SUM2 SUM2 S3B VSS sg13_lv_nmos w=1.65u ng=11 l=6u
xnoa OTA_A S3A VSS VSS sg13_lv_nmos w=1.95u ng=13 l=120u
xnob OTA_B S3B OTA_A VSS sg13_lv_nmos w=6.5u ng=13 l=20u
xnoc OTA_C SUM2 OTA_B VSS sg13_lv_nmos w=1.95u ng=13 l=6u
xnia IN_A S3A VSS VSS sg13_lv_nmos w=2.1u ng=14 l=120u
xnib IN_B S3B IN_A VSS sg13_lv_nmos w=7u ng=14 l=20u
xnic IN_C SUM2 IN_B VSS sg13_lv_nmos w=2.1u ng=14 l=6u

* PB_FIX: 6 units into 2 fingers, 13 fingers out
xuf FIX_D IREF VDD VDD sg13_lv_pmos w=4.5u ng=6 l=30u
xnfa FIX_A FIX_A VSS VSS sg13_lv_nmos w=0.3u ng=2 l=120u
xnfb FIX_B FIX_B FIX_A VSS sg13_lv_nmos w=1u ng=2 l=20u
xnfc FIX_D FIX_D FIX_B VSS sg13_lv_nmos w=0.3u ng=2 l=6u
xnxa FIXO_A FIX_A VSS VSS sg13_lv_nmos w=1.95u ng=13 l=120u
xnxb FIXO_B FIX_B FIXO_A VSS sg13_lv_nmos w=6.5u ng=13 l=20u
xnxc FIXO_C FIX_D FIXO_B VSS sg13_lv_nmos w=1.95u ng=13 l=6u

* masters, 15 nA at V_SG 0.39 V (tt, 27 C), each over its enable switch
xmo PB_OTA PB_OTA VDD VDD sg13_lv_pmos w=1u l=20u
xmi PB_IN PB_IN VDD VDD sg13_lv_pmos w=1u l=20u
xmf PB_FIX PB_FIX VDD VDD sg13_lv_pmos w=1u l=20u
xeo OTA_C ENB PB_OTA PB_OTA sg13_hv_pmos w=8u l=0.4u  $ 7 mV at 23.5 nA (ss_bcs, code 15)
xei IN_C ENB PB_IN PB_IN sg13_hv_pmos w=8u l=0.4u     $ as xeo
xef FIXO_C ENB PB_FIX PB_FIX sg13_hv_pmos w=8u l=0.4u $ as xeo

* estimated wire loads
cwud1 UD1 VSS 5f
cwud2 UD2 VSS 5f
cwsum1 SUM1 VSS 3f
cwsum2 SUM2 VSS 3f
cwpd2 PD2 VSS 3f
cwfix FIX_D VSS 2f
* The mid nodes of the output stacks join 13 or 14 fingers of 120 um. Without a load there,
* the quasi-static model of the bottom device lifted FIXO_A to 1.8 V as the bias came up, and
* ngspice lost its time step in one mismatch sample of the offset bench.
cwfoa FIXO_A VSS 5f
cwfob FIXO_B VSS 5f
cwoa OTA_A VSS 5f
cwob OTA_B VSS 5f
cwia IN_A VSS 5f
cwib IN_B VSS 5f
cwota PB_OTA VSS 5f
cwin PB_IN VSS 5f
cwpbf PB_FIX VSS 5f
.ends trim_mirror
