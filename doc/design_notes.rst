Design notes
============

Failures met while building the first cut, each with its cause and the fix that was kept. Figures
are from schematic simulations (ngspice 45, SG13G2 models as shipped under PDK_ROOT).

OTA
---

Tail current short by 7%
   A single 2 um finger did not match the 1 um wide PB master, because the narrow-width
   threshold shift differs, and the tail gave 27.8 nA instead of 30 nA. The tail is now two 1 um
   fingers (w=2u ng=2). Narrow 0.15 to 0.25 um mirror devices also spread from 0.7 to 1.9 times
   over the corners, so every ratioed current now uses 0.5 or 1 um wide devices at longer L.

CMC pole on top of the common-mode loop
   With the whole output current steered by CMC, the four low-gm/ID source gates on CMC put its
   pole at 5 to 20 kHz, at or below the loop's unity-gain frequency. Each output source is now
   split into a fixed part from PB (about 12 nA) and a steered part from CMC (about 5 nA), which
   leaves about 40 fF a gate on CMC.

Mirror pole in the CMFB
   PMOS sense pairs with an NMOS mirror put a pole near 6 kHz on the mirror's diode node (about
   1 pF at 1.5 nA), giving 52 to 54 degrees of margin, and at ff the mirror drift moved the common
   mode by 50 to 70 mV. NMOS sense pairs whose VCM-side drains feed the CMC diode directly remove
   the mirror node and give 68 to 73 degrees.

Output conductance of 0.54 nS
   The load's lower device runs in moderate inversion, where 4.5 U_T of V_DS does not saturate
   it, and the output composite copied that V_DS. Widening the output composite's upper device to
   16/10 um lifts its inner node to 0.18 V and brings the output conductance to 0.15 nS, at a
   mirror gain of 1.04.

Pair out of saturation at ff and 70 C
   A 15/15 um pair put V_S at 0.225 V at ff and 70 C, too low for the 4 U_T of V_SD that the pair
   needs above the level-shifted load. A 10/30 um pair raises V_S to 0.261 V, and a longer
   level shifter (1/21 um) sets the pair drain so that 129 mV of V_SD remain against 118 mV needed.

Integrator nodes 14 to 25 mV low
   The steered current at sense balance did not match what the outputs needed, so X and Y sat
   below VCM. Shortening the fixed source from l=50u to l=45u brought them to 390 to 402 mV.

Bias
----

Supply-dependent gate tunnelling in the trim switches
   With the pass-switch gates driven to VSS, thin-oxide tunnelling drew 8 to 25 pA a switch out of
   IREF, and that current grew with VDD, so I_B moved 1.9% over the supply range. Smaller pass
   devices, a doubled master current (7.7 nA) and inverters that swing only down to
   VDD - 0.76 V fixed it.

NMOS mirrors sensitive to the supply
   lv NMOS have g_ds/I_D of 0.3 to 0.45 per volt at every length, so mirrors with one cascode still
   moved 0.2 to 0.3% over the supply range. Stacks of three devices a leg cut this to about 0.01%.

NMOS stacks out of saturation when hot
   At ff and 70 C the stacks ran at V_GS of about 0.06 V with 2 U_T of V_DS a device, and the 13:7
   ratio drifted by 0.9%. Long bottom devices (l=40u to 60u) raise V_GS to 0.13 to 0.2 V.

Off trim units leaking 1.9%
   The channel current alone showed 0.7% a unit, but gate-drain tunnelling and the drain junction
   raised the terminal current to 1.9%. A common PMOS cascode on PB_FIX holds the unit drains
   0.15 V below VDD, and narrower units (w=0.75u) bring the leak to 0.70% a unit at ff and 70 C.

Tunnelling in the reference pair
   The wide (32 um) reference device tunnelled from gate to drain into the PMOS gate node with a
   current that moved with VDD, costing 0.5% of the reference at ff and 70 C. Narrower fingers
   (0.5 um, 8 um in all) fixed it.

Unequal fingers in the PTAT pair
   Fingers of 1 or 0.5 um against 2 um added a narrow-width threshold offset to the PTAT voltage,
   and the drift reached +7% at ff and 70 C. The large device is now built from fingers equal to
   the small one.

Slow start-up at ss and 0 C
   The start-up node coupled up to VDD during the supply ramp and its pull-down was too weak at
   ss and 0 C, so the core started 2.1 ms after the ramp. A 150 fF MIM capacitor to VSS and a PMOS
   reset while EN is low make it start inside the ramp.

Enable-off current of 3.5 nA
   A second EN inverter held an NMOS gate at VDD while EN was low, and its gate tunnelling drew
   3.5 nA at tt. One inverter, with EN driving the PMOS clamps directly, gives 0.83 nA.

Tunnelling into the trim sum node
   The output cascodes' gate-drain tunnelling (drain near 1 V, gate at the 0.2 V sum node) put
   supply-dependent pA into the sum node. Narrow cascode devices (0.15 um a finger, l=6u) reduce
   it.

Testbenches
-----------

Trim search lost its state
   ngspice control vectors belong to the plot in which they were made, so the trim search lost
   its loop counter and best code at the first AC run, and the search printed nothing. The loop
   state is now kept in control variables (set), which survive new plots and resets.

Differential vectors in measures
   ``meas ac ... vdb(outp,outn)`` and ``meas tran ... v(outp,outn)`` fail with "no such vector",
   although ``wrdata`` accepts the same expression. The benches build the difference with
   ``let`` first.

Time step too small during start-up
   The start-up transient stopped at 1.25 ms with "timestep too small" at the VCM node, just after
   EN rose. With abstol 1e-12 A (the default) the solver's current tolerance is a tenth of the nA
   branch currents. The sign-off options now set abstol=1e-15 and chgtol=1e-17, and the run
   completes.

Integrated noise plot
   ``setplot noise2`` picked the noise spectrum rather than the integrated noise after earlier
   analyses, because ngspice numbers plots across the whole run. The benches read onoise_total
   straight after the noise analysis.

Noise split counted twice
   The PSP model lists its flicker source twice (once as zero) and its unsuffixed per-device line
   is not the power sum of its sources, so adding the unsuffixed lines gave 170% of the total.
   tools/noise_split.py adds each device's sources in power, each once, and the shares then add
   up to 100.0%.

Open points
-----------

Current with EN low
   EN low stops the reference, but the three NMOS master sinks in trim_mirror still leak at
   V_GS = 0, so the bias blocks draw 12.3 nA at ff, 70 C, 1.32 V (0.83 nA at tt, bias bench,
   idd_off_na). trim_mirror has no EN port to cut them. The EN-low operating point at ss also
   converges only through ngspice's transient fallback, so that figure is printed but no row
   holds it. The item stands in signoff/pending.
