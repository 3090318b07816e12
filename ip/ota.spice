* ota: bulk-driven symmetrical OTA with composite loads, fully differential, SG13G2

.subckt ota VDD VSS INP INN OUTP OUTN PB CMC

* tail, 30 nA
* two fingers of the 1/20 um PB master, so that each finger sees the master's narrow-width effect
xtail S PB VDD VDD sg13_lv_pmos w=2u l=20u ng=2

* bulk-driven pair, each device in its own n-well driven by the input, gate at VSS
* W/L = 1/3 instead of the 1 of tools/gmid/pair.txt raises V_S by about 30 mV, which keeps the
* pair drain 4 U_T below V_S at ff and 70 C (V_S 0.26 V there). At 15 nA it still runs at
* gm/ID 27 and g_mb/ID 4.9 /V, and 300 um^2 keeps dVT/(n-1) near 1 mV.
xq1 D1 VSS S INP sg13_lv_pmos w=10u l=30u
xq2 D2 VSS S INN sg13_lv_pmos w=10u l=30u

* load composites with diode level shifters
* Qa 1/80 um (own sweep beyond the table's 10 um): V_GS 0.24 V at 16.5 nA (tt) and 0.19 V at
* ff and 70 C, far enough above the drain that Qb stays near saturation; 80 um^2 at gm/ID 16
* Qb 1/21 um sets V_DS of Qa to about 4.5 U_T (0.116 V at tt) with I_s = 1.6 nA
* Qa and Qb are two 0.5 um fingers each, so that the layout can place every 1:1 pair about a
* common centre.
xq3a D1 M1 VSS VSS sg13_lv_nmos w=1u l=80u ng=2
xq3b M1 M1 D1 VSS sg13_lv_nmos w=1u l=21u ng=2
xq4a D2 M2 VSS VSS sg13_lv_nmos w=1u l=80u ng=2
xq4b M2 M2 D2 VSS sg13_lv_nmos w=1u l=21u ng=2

* level-shifter sources, I_s = 1.6 nA
* 0.5/100 um is a tenth of the master's W/L and tracks it within 10% over the corners, unlike a
* 0.15 um wide device. It is drawn as two 0.5/50 um devices in series, one either side of the centre.
xq7a LS1 PB VDD VDD sg13_lv_pmos w=0.5u l=50u
xq7b M1 PB LS1 VDD sg13_lv_pmos w=0.5u l=50u
xq8a LS2 PB VDD VDD sg13_lv_pmos w=0.5u l=50u
xq8b M2 PB LS2 VDD sg13_lv_pmos w=0.5u l=50u

* output composites, 1:1 with the loads
* Qa as the load's Qa. Qb 16/10 um holds the inner node at about 0.18 V, above the load's drain.
* Qa in moderate inversion is not saturated at 4.5 U_T, so the higher V_DS is what keeps the
* output conductance near 0.15 nS. The mirror gain becomes 1.04.
xq5a C1 M1 VSS VSS sg13_lv_nmos w=1u l=80u ng=2
xq5b OUTP M1 C1 VSS sg13_lv_nmos w=16u l=10u ng=2
xq6a C2 M2 VSS VSS sg13_lv_nmos w=1u l=80u ng=2
xq6b OUTN M2 C2 VSS sg13_lv_nmos w=16u l=10u ng=2

* output sources, a fixed part from PB and a part steered by CMC
* The steered part carries only about a seventh of each output current, at half the W/L of
* the CMFB's CMC diode. Its small gm keeps the steered devices' flicker noise low, and the four
* gates on CMC still leave the CMC pole well above the common-mode loop's unity-gain frequency.
* fixed part 2.8/54 um as two fingers, about 15 nA (tt) at the master's gm/ID of 18; 151 um^2 for flicker noise and dVT
xq9 OUTP PB VDD VDD sg13_lv_pmos w=2.8u l=54u ng=2
xq10 OUTN PB VDD VDD sg13_lv_pmos w=2.8u l=54u ng=2
* steered part, two CMC diode units (0.15/40 um) in series, about 2.3 nA at gm/ID 12 (tt)
xq11a ST1 CMC VDD VDD sg13_lv_pmos w=0.15u l=40u
xq11b OUTP CMC ST1 VDD sg13_lv_pmos w=0.15u l=40u
xq12a ST2 CMC VDD VDD sg13_lv_pmos w=0.15u l=40u
xq12b OUTN CMC ST2 VDD sg13_lv_pmos w=0.15u l=40u

.ends ota
