* asclowpass: 1 kHz second-order Gm-C low-pass filter, SG13G2
.include pin_input.spice
.include ptat_ref.spice
.include trim_mirror.spice
.include ota.spice
.include cmfb.spice
.include sf_buffer.spice

.subckt asclowpass VDD VSS INP INN OUTP OUTN VCM EN TRIM0 TRIM1 TRIM2 TRIM3

* bias
xref VDD VSS ENI ENB IREF ptat_ref
xtrim VDD VSS EN IREF TRIM0 TRIM1 TRIM2 TRIM3 PB_OTA PB_IN PB_FIX ENI ENB trim_mirror

* integrators and buffer, each CMFB sensing its own node
xcore VDD VSS INP INN OUTP OUTN VCM PB_OTA PB_IN PB_FIX XP XN YP YN XP XN YP YN gmc_core
.ends asclowpass

* The CMFB sense inputs (SXP SXN SYP SYN) are ports of their own, tied to X and Y in the top,
* so that the cmfb testbench can break each common-mode loop in this very netlist.
.subckt gmc_core VDD VSS INP INN OUTP OUTN VCM PB_OTA PB_IN PB_FIX XP XN YP YN SXP SXN SYP SYN

* first integrator X: G1 from the input, G3 feedback from Y
xg1 VDD VSS INP INN XP XN PB_IN CMCX ota
xg3 VDD VSS YN YP XP XN PB_OTA CMCX ota
xcmx VDD VSS SXP SXN VCM PB_OTA CMCX cmfb

* second integrator Y: G2 from X, G4 damping
xg2 VDD VSS XP XN YP YN PB_OTA CMCY ota
xg4 VDD VSS YN YP YP YN PB_OTA CMCY ota
xcmy VDD VSS SYP SYN VCM PB_OTA CMCY cmfb

* output buffer
xbuf VDD VSS YP YN OUTP OUTN PB_FIX sf_buffer

* C1 at X: floating halves with swapped plates, grounded parts for the CM loop
* Sized for 1.00 kHz with G = 36.4 nS: the floating halves are 4.6% above the formula value
* because G lags 2.4 degrees at 1 kHz, which raises Q and f_-3dB. Every side was then cut by
* 0.6% when the quieter output sources lowered G by about 1%, so that ff_wcs picks code 14
* and ss_bcs code 1 again.
xc1a XP XN cap_cmim w=50.3u l=50.3u
xc1b XN XP cap_cmim w=50.3u l=50.3u
xc1p XP VSS cap_cmim w=25.85u l=25.85u
xc1n XN VSS cap_cmim w=25.85u l=25.85u

* C2 at Y
xc2a YP YN cap_cmim w=33.1u l=33.1u
xc2b YN YP cap_cmim w=33.1u l=33.1u
xc2p YP VSS cap_cmim w=17.9u l=17.9u
xc2n YN VSS cap_cmim w=17.9u l=17.9u

* estimated wire loads (routing and MIM bottom plates)
cwxp XP VSS 30f
cwxn XN VSS 30f
cwyp YP VSS 30f
cwyn YN VSS 30f
cwcx CMCX VSS 10f
cwcy CMCY VSS 10f

* n-wells of the bulk-driven pairs
* Magic's SG13G2 rules leave the n-well to substrate junction out, so the extracted OTA lacks it.
* Each input drives two drawn wells, 473.9 um^2 and 157.7 um of edge in all. With the kit's
* well junction data (70 aF/um^2 and 471 aF/um at zero bias, the outer junction of its
* isolbox diode) that is 89 fF at the 0.40 V internal common mode and 84 fF at 0.6 V.
* Y drives the inputs of G3 and G4, X and the filter input one OTA each.
cnwxp XP VSS 89f
cnwxn XN VSS 89f
cnwyp YP VSS 178f
cnwyn YN VSS 178f
cnwip INP VSS 84f
cnwin INN VSS 84f
.ends gmc_core
