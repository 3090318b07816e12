Design notes
============

Failures met while building the IP, each with its cause and the fix that was kept. Figures are
from single-bench runs (``signoff sim``, ngspice 45, SG13G2 models as shipped under PDK_ROOT) on
the schematic. Whole-filter benches named from the section "Enable and trim rework" on ran with
the OTA extracted from its layout and the other blocks on the schematic.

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

Start-up judged by a gain that the offset moves
   The startup bench counted a run whose final output was more than 20% off its 50 mV input
   as not started. With mismatch at ss, 2 of 10 samples ended at 1.21 times the input, because
   of 10 mV of output offset, and read 30 ms although they settled in 2.6 ms. A run now counts
   as not started when the output carries less than half or more than 1.5 times the input, or
   its common mode is within 0.1 V of a rail (tests/test_post.py).

EN edge on the end of the ramp
   With EN rising at the very instant the 1 ms ramp ended, the startup bench stopped with
   "timestep too small" at ff, 1.08 V and 70 C (a crossing), with the supply current still
   below 1 pA. EN now rises 2 us after the ramp ends. EN rising partway up a ramp and 1 ms
   after it are kept as the row startup_enable_timing.

OTA layout
----------

tools/layout/ota.py draws the OTA as one flat cell, ota, 64.0 by 227.1 um (``make layout``, picture
with ``make layout-png``). From the bottom up, there are four rows: the 1/80 um load and output
devices, the 1/21 um level shifters with the 16/10 um output devices, the bulk-driven pair, and the
PMOS sources in one VDD well. Every device has its channel along y. Metal1 runs vertically, from each
contact row straight into the channel above or below it, and Metal2 runs horizontally with one track
a net in the channels between the rows, with shield tracks on VSS or VDD (see Pair coupling in the
drawn OTA below). Nets that cross a row (D1, D2, M1, M2, OUTP, OUTN) climb on
Metal1 lines beside the cell, side 1 on the left and side 2 on the right. The script stops if metal of
two nets comes closer than 0.24 um (Metal1) or 0.30 um (Metal2), so a short is seen before LVS.

.. image:: ota_layout.png
   :height: 400px

Matching
   The pair is drawn ABBA: four 5/30 um halves, with the wells in the order INP, INN, INN, INP. Each
   half sits in its own n-well with an n+ tap beside the channel, and the two wells of one input are
   joined by a Metal2 track. The 1/80 um devices are two 0.5 um fingers each in one row, q3a q4a
   q5a q6a, a shorted dummy, q6a q5a q4a q3a, with a shorted dummy at each end as well. The 16/10 um
   devices are two 8 um fingers each, q5b q6b, a tie, q6b q5b, between two more ties, so both
   have their centroid on the cell's centre line. The PMOS sources are mirrored about a central
   well tap. Dummies have drain, gate and source on VSS (VDD in the source row), so LVS drops them.

Substrate and well ties
   p+ strips on VSS run the full height of both NMOS rows, beside the 80 um channels as well, and
   the two outer strips carry VSS up to the pair. There is one VSS net and no other ground taps the
   substrate. tools/layout/rules.py gives a worst N+ to tie distance of 9.1 um and no wide-line
   spacing error. Every well has n+ taps along its full height.

Extracted capacitance of the pair wells
   The extracted netlist (build/extracted/ota.spice) has no n-well junction capacitance, since Magic's
   SG13G2 rules leave it out. It does put about 42 fF from each input to VSS, but about 35 fF of
   that is the overlap of the pair's VSS gates with the well (Magic's poly over n-well coefficient
   taken over the 300 um^2 of gate and its perimeter) and the rest is the VSS shield tracks beside
   the inputs' Metal2, so the junction must still be added at the filter level.
   The wells drawn for one input are:

   ===================  =============  ===============
   input                area (um^2)    perimeter (um)
   ===================  =============  ===============
   INP (two wells)      473.9          157.7
   INN (two wells)      473.9          157.7
   ===================  =============  ===============

   Each well is 7.4 by 32.02 um. With the kit's well junction data (70 aF/um^2 and 471 aF/um at
   zero bias, the outer junction of its isolbox diode model), the wells of one input come to
   89 fF at the 0.40 V internal common mode and 84 fF at 0.6 V. ip/asclowpass.spice carries these
   as the cnw capacitors at X, Y and the filter input (Y drives two OTA inputs). Leaving them
   out raises f\_-3dB by 0.6% at tt (trim bench at code 7, 995.7 Hz against 1001.7 Hz on the
   earlier design).

Transconductance after extraction
   The row g_ota holds the extracted OTA to within 6% of the schematic's range over the corners
   (31.5 to 39.3 nS at code 7). Figures from ``signoff sim signoff/ota.toml ota_cell`` with and
   without ``--schematic``:

   ======  ================  ================
   corner  schematic (nS)    extracted (nS)
   ======  ================  ================
   tt      35.93             35.82
   ss      33.49             33.36
   ff      37.05             36.89
   ======  ================  ================

Rules bench gave no figure
   The first run of the rules bench was refused, because a command bench must read
   $SIGNOFF_NETLIST and rules.py was given only the GDS. It now gets ``--netlist
   $SIGNOFF_NETLIST`` as well, which also checks that the measured cell is the simulated one.

Enable and trim rework
----------------------

trim_mirror now has an EN port and a multiplicative trim in two PMOS stages. The fine bits
switch 1 and 2 units on top of 19 at the output of the first stage (the trim master). In the
coarse stage TRIM2 takes 3 of 17 units out of the diode (17/14) and TRIM3 adds 10 units to the
21 at its output (31/21), so both factors act in one mirror and multiply. One 1:1 NMOS fold
joins the two stages, and a second one feeds the split into PB_OTA (13 fingers) and PB_IN (14).
While EN is low, PMOS clamps hold the masters at VDD and a PMOS switch cuts every NMOS leg that
hangs from a PMOS diode, in both blocks.

Switch gates at VSS moving I_B with the supply
   The first series switches (0.5/2 um) tunnelled 17 pA each from PG and IREF into their gates,
   and with those in the trim stages I_B moved 1.9% over the supply at ff. Switches of
   0.15/1 um bring the reference part to 0.3%. Driving the gates down to VLOW instead starved
   the master legs (I_B of 3 nA), because only 0.24 V of V_SG remains at 1.08 V.

Gate-drain tunnelling of a wide PTAT device
   Growing the pair by width (xm1 2/40 um, xm2 32/40 um) made I_B move 0.9% over the supply at
   ff, from xm2's gate-drain tunnelling into PG. The pair is now 1/40 um and 16/40 um, so xm2's
   total width stays at 16 um, and the change is 0.45% for the reference alone.

Tunnelling of the off reference with EN low
   With PG clamped to VDD and NC pulled to VSS, xm2 tunnelled 0.6 nA at ff. A switch between
   xm2 and the NMOS diode lets the drain rise with the gate.

Enable-off current into the gate pins
   With EN low, the clamps (0.5/5 and 0.3/5 um), the inverter pull-ups and the trim pull-ups
   have VDD on the channel and VSS on the gate, and tunnelled 2.6 nA into EN and 0.27 nA into a
   low TRIM pin at ff_wcs. Every such device is now 0.15 um wide and 0.5 or 1 um long, which
   brings the two blocks from 3.9 nA to 1.1 nA at ff (bias bench, idd_off_na).

EN inverters leaking
   A pull-down of two 0.15/20 um NMOS leaked 0.32 nA at ff and 70 C. Two 0.15/80 um devices
   leak a quarter of that.

Three trim stages: steps of 5.9% and 1.35% over the supply when hot
   The first multiplicative trim had the fine bits, TRIM2 and TRIM3 in three PMOS stages joined
   by three NMOS folds. At ff_wcs and 70 C the folds' gains moved with current, so the fine steps
   shrank to 4.2% and the step from code 7 to 8 grew to 5.9%, and each fold added about 0.2% to
   the change of I_B from 1.08 to 1.32 V (1.35% in all). Putting TRIM2 on the diode side and
   TRIM3 on the output side of one mirror removes a fold. The largest step is now 5.27% at every
   corner and the supply change at ff_wcs is 1.15%.

Trim range short of two spare codes at the passive crossings
   With f\_-3dB at code 0 of 951 Hz at ss_bcs and 536 Hz at ff_wcs (trim bench, schematic bias
   with the OTA extracted), the crossings need a range of 1.78 in f\_-3dB, while codes 0 to 15
   give 1.92. f\_-3dB grows a little slower than I_B (2.07 from code 0 to 15), because g_mb/I_D of
   the pair falls as the current rises. Two spare codes at each end would need about 2.16, and
   with steps of at most 5.5% four bits give at most 1.055^15 = 2.23 only with every step at
   the limit. Three attempts were run: the linear trim (codes 2 and 13, but a 7.1% first step),
   the three-stage trim (codes 1 and 15) and the two-stage trim (codes 1 and 14). The reference
   resistor (l=219u) centres the range, so that both crossings keep about 10% of f\_-3dB between
   the end code and the edge of the 950 to 1050 Hz window. The row trim_code_range stays open
   with this figure.

Change of I_B with the supply at ff_wcs
   bias_supply reads 1.15% at ff_wcs and 70 C (limit 1%, 0.91% at ff). With the code held, the
   reference moves 0.52% from 1.08 to 1.32 V there, each NMOS fold and the master sinks about
   0.2%, and the consumer copy 0.18%. The three attempts were the one-fold linear trim (0.88%),
   the three-stage trim (1.35%) and the two-stage trim (1.15%). The locked f3db_trimmed row over
   the same supply range holds at ff_wcs (1003 to 1010 Hz at 27 C), and the row stays open with
   this figure.

Mismatch spread of the trimmed current
   With the reference's 0.5/10 um PTAT device, 8 mismatch samples of the trim bench at tt
   (``signoff sim ... trim --samples 8``, OTA extracted) spread f\_-3dB at code 0 by 6.2%
   (sigma). The larger pair (1/40 and 16/40 um), NMOS mirror bottoms of 160 um^2 a finger and
   one fold fewer bring it to about 2.5% in the same run, and IREF alone to 1.3% (20 samples of
   the bias bench at tt, schematic). The rest comes from the folds' narrow bottoms and
   the 1/20 um masters against the OTA tails.

Common-mode loop measured as noise at ss
   The cmfb bench broke each loop with a 1 GH choke and a 1 F injection cap. At ss and ss_bcs
   the Y loop's response jumped by 40 dB between adjacent points and the bench read 44.7 degrees
   at ss_bcs, and 376 degrees at ss. The two elements put admittances about 18 decades apart on
   one node, beyond double precision. A 1 uF injection cap gives the same figures at tt and ff
   (71.4 and 67.8 degrees) and a smooth response at ss (73.0 degrees).

Model
-----

DC sweep of the OTA wide of its range
   The model bench first swept the differential input of the G1 and G3 copies from -0.3 to
   +0.3 V with their outputs shorted. ngspice failed to converge near the ends, and the failed
   sweep left the later analyses of the same deck with no operating point. From -0.2 to +0.2 V
   the sweep ran at every corner, and since 2 n_b U_T is about 0.44 V the pair reaches tanh(0.46),
   enough curvature to fit I_T and n_b apart. With PB_IN drawn at 13 fingers (the planted fault)
   the same sweep lost convergence at -0.176 V at ss_bcs, so each side is now swept outward from
   the operating point at zero input, and the two halves are joined.

``.save`` in the model's filter deck
   With a ``.save`` line for the outputs, the operating point and ``.noise`` of the same deck
   lost the vectors that they read (the internal common mode and the noise spectrum). The deck
   has no ``.save`` and keeps every vector.

Offset copies held at the output common mode
   The first offset deck held the outputs of its 32 OTA copies with two voltage sources at the
   output common mode read from the block run. Each copy's own CMFB then worked against the
   sources, so their currents mixed the common-mode loop's error into the differential current.
   The outputs of each copy are now shorted by one 0 V source, as in the DC sweep, so the CMFB
   sets the common mode and the source reads only the differential current.

Record one sample short of its periods
   The model's waveform kept exactly four periods of samples, so the record spanned four periods
   less one step and the THD routine refused it. It now keeps one sample more.

THD with mismatch below the transistors'
   With input offsets alone (sigma 5.2 mV from the offset copies), the 1000 model draws at 60 mVpp
   give a median THD below the ten transistor samples of the thd_mismatch row (0.073 to 0.121%).
   Mismatch in the OTAs also unbalances gm between the two halves and turns common-mode ripple
   into a differential signal, which the model leaves out. The histogram is kept as a lower
   estimate; the transistor samples stand beside it in the datasheet.

Bias tracking, quieter sources and matching
-------------------------------------------

Figures in this section are from single-bench runs with the OTA extracted unless they say
schematic.

X and Y below VCM at the high codes
   The CMFB tails ran on PB_FIX, which the trim leaves alone, while the OTAs' fixed output
   sources scale with the code. At ff_wcs (code 14) X and Y sat at 376 and 380 mV (cmfb bench),
   and the pair's V_SD inside the filter fell toward its 118 mV row. The CMFB tails now take
   their bias from PB_OTA, which puts X and Y at 391 to 400 mV at every corner.

Larger fixed sources to cut flicker noise
   Fixed output sources of 4/90 um tunnelled about 0.5 pA/um^2 from their gates at ff and 70 C.
   That loaded the PB master and cut the tail current by 5%, the steered share grew, and the
   noise rose to 210.6 uVrms at ff. The PB gate area stays small, and the steered share is cut
   instead: 0.15/80 um steered sources at half the W/L of the CMC diode carry about a seventh of
   each output current.

Lower-gm/ID loads
   Load composites of 1/110 um with 1/30 um level shifters put the pair's V_SD at 118.3 mV at ff
   against the 118 mV row, and gained no noise, because the load's gm/ID hardly moves at that
   length. The loads stay at 1/80 um.

Fixed source split into two narrow fingers
   Two 1.55 um fingers raised the fixed source's current through the narrow-width effect, and X
   and Y went to 430 mV at ff. Two 1.4 um fingers (2.8/54 um) bring them back to 390 to 398 mV.

f\_-3dB down by 1% with the quieter sources
   The new sources lowered G by about 1% at every corner, and the redraw moved ff_wcs down by a
   further 0.5%. The trim then picked code 15, its last, at ff_wcs. Every side of the
   integrating caps is 0.6% shorter (C about 1.2% less), which restores codes 1 (ss_bcs) and 14
   (ff_wcs) and puts code 0 at ss_bcs at 965 Hz.

Dummy gates floating
   The dummy PMOS in the pair's dummy wells had their gate contacts on the side away from the
   tie strap, so the gates floated and LVS refused the cell. The dummy primitive now joins its
   gate contact to the strap on either side.

Substrate ring corners
   The side and corner contacts of the ring merged into a contact bar (CntB.a1 and M1.c1). The
   contacts of the horizontal sides now keep clear of the corners.

Wiring imbalance after the first redraw
   A VSS track beside OUTN alone, and gate contacts shared between some fingers but not others,
   put 3.7 fF more on OUTN and 4.7 fF more on M1. A VSS Metal2 guard one pitch below OUTP and a
   gate contact on the same side of every finger balance them within 2%.

LU.b with the output devices in the middle
   With the 8 um output devices at the centre of their row, N+ lay 18.3 um from the nearest tie.
   A centre tie brings it to 10.8 um.

Rule script and the NMOS bulk
   KLayout refused to extract the netlist for the centroid check while the NMOS bulk terminal
   was missing from its connectivity, and a garbled schematic line was first skipped. The bulk is
   now connected, and a line that cannot be read is an error with its own test.

Transient step of the PSRR check
   With a 10 us step the transient PSRR at 1 kHz differed from the AC figure by up to 4 dB on
   four mismatch samples at tt (about 1 uV at the output), and by up to 5.8 dB with 2 mVpp of
   ripple, so the error was numerical. A 2 us step brings it to 1 dB or less.

Boost buffer that kills the start-up at ss
   A buffer whose followers' drain current is sensed by an NMOS diode, with a half copy
   compared against 3.5 nA from PB_FIX, turns on a 0.3/2 um PMOS boost source when a follower
   carries less than a third of its bias. Into the reset hold capacitor it met the sampling rows
   at tt and ff (0.03 and 0.02 mV of held error). At ss the whole IP drew 3.4 pA after the supply
   ramp (current bench) and the sampling bench found no gate opening, while the same netlist with
   the plain buffer started (0.43 uA). The cause was not found in time, so the plain buffer stays
   in the IP and the sampling rows with the reset capacitor stand open.

Thick-oxide EN and TRIM decoding
   The lv NMOS pull-downs of the EN inverters tunnelled 39 nA into EN at tt and 220 nA at ff,
   and small lv gates cannot meet both the 1 nA pin rule and the 10 nA EN-low row. Every gate on
   EN and the TRIM pins is now a 0.3/2 um sg13_hv device, and the VLOW rail of the trim inverters
   and the second TRIM2 inversion are gone. The notes above on VLOW and the long lv pull-downs
   describe the earlier lv decoding.

Reference moved with the supply once ENB reached VSS
   With a full hv inverter ENB sits at VSS instead of 174 mV, and the thin-oxide series switches
   tunnelled more from PG and IREF. The reference alone then moved 0.96% over the supply at
   ff_wcs, and bias_supply read 1.65%. The series enable switches of ptat_ref and the four fold
   switches of trim_mirror are hv as well, which brings bias_supply back to 1.148% at ff_wcs
   (bias bench, schematic).

hv switches with their wells on VDD
   Body effect left a 1/0.4 um hv switch 0.1 to 0.4 nA at ss and 0 C against 3 to 20 nA needed.
   Each switch's well now sits on its source. The trim pass devices had the same fault: with the
   well on VDD their conductance fell about 40 times at ss and 0 C, and the bias bench's
   operating point found a dead trim at 7 of the 16 codes. Their wells sit on Gn, the higher node
   when off and the source when on.

Dead reference in the model bench at ss
   The EN-gated lv PMOS on KICK that the hv NMOS pull-down replaced had also given KICK a small
   off leak. Without it the model bench's offset sweep at ss started from a dead reference. An
   always-off lv PMOS (xs6) restores the leak.

Time step lost in the offset bench
   One mismatch sample at tt stopped with "timestep too small", because start-up drove the mid
   node of the 13-finger output stack to 1.8 V in the quasi-static model. 5 fF wire loads on the
   mid nodes of the three output stacks keep it near 1 V, and the sample runs.

Edge sample in the EN-low average
   The enable post step averaged up to the first sample after the EN edge, which carries the
   gates' charging current and read as 4 to 7 pA of EN current. Averages now end at the start of
   each edge.

Input pins, operating points and the model
------------------------------------------

Failures met while giving EN and the TRIM pins defined levels between the rails, and while
mending the benches' operating points and the model's block runs. Figures are from single-bench
runs (``signoff sim signoff/asclowpass.toml BENCH``) at the corners named.

EN between the rails
   The PG clamp in ptat_ref and the master clamps in trim_mirror took EN directly, while the
   series switches took ENB from an inverter with another threshold. At ff with EN from about
   0.45 to 0.67 VDD the inverter had switched the reference on while the PG clamp still
   conducted, the start-up restarted the core against the clamp, PG swung between 1.01 and
   1.32 V and the IP drew up to 5.8 uA. Every gate that EN controls now takes ENI or ENB from
   one Schmitt-trigger input stage (ip/pin_input.spice), whose outputs swing rail to rail at any
   pin level.

A TRIM pin between the rails
   Each bit's pull-up took the pin itself and its pass device the pin's inverse. With a pin at
   VDD/2 the inverter's output sat near VSS, so the pass device was fully on while the pull-up was
   partly on, and current from VDD flowed into the trim master's diode: f\_-3dB fell to 263 to
   514 Hz at tt, below code 0. Each TRIM pin now has its own input stage, and the pass device and
   the pull-up of each bit take its two complementary outputs, so they are never on together.

Input stage sized from ramps
   The first stage (inputs 0.3/6 um NMOS and 0.3/2.4 um PMOS) was sized from ramps of the pin. At
   ss and 0 C VDD lies below the sum of the two hv thresholds, the stage switches in weak
   inversion and is slow, and a ramp of a volt a millisecond already moved its thresholds. The
   sizes now come from DC sweeps (bench pin_input), with longer inputs (0.3/20 um NMOS,
   0.3/8 um PMOS) that also cut the stage's own current with the pin parked mid-level at ff.

Leakage-held nodes of the input stage
   With the pin at a rail one of the stage's two inner nodes (NX or PX) is held by subthreshold
   current alone, at the leakage level at ss and 0 C, and the whole IP's operating point fell back
   to ngspice's transient op at ss_bcs and ff_wcs. The simulator options first put 1e14 ohm
   from every node to ground (rshunt). The first CI run with the input stages then failed at ss:
   the operating point of mismatch sample 5 fell back (offset and startup benches), and the
   startup transient at ss lost its time step 6 us after EN rose. Over the first operating point
   of every distinct whole-IP run of that CI (109 decks), and over the startup bench at ss,
   ss_bcs and ff with its mismatch samples (45 runs, whose later operating points at the
   corner's temperature are the hardest), the fallbacks were: no shunt 6 of 109; 1e14 ohm 1 of
   109 and 2 of 45; 1e15 ohm 23 of 45; 1e16 ohm none of 109 but 12 of 45, and the model bench's
   filter run at two corners; 1e13 ohm none of either. The options hold 1e13 ohm (0.1 pA/V),
   which adds at most a few pA to any current the rows read. Why the outcome swings so with the
   shunt was not found; each setting changes the path of gmin and source stepping.

Code search without a supply
   When the corner's operating point falls back to a transient op, ngspice reports the state at
   the start of the supply ramp, with VDD at 0 V, and the search went on to pick a code from
   runs without a supply. benches/pick_code.ctl now stops with an error when VDD reads below
   0.5 V.

Time step lost between EN steps
   The inputs bench first took EN from one level to the next in 10 us. At ss the transient lost
   its time step (below 1e-16 s) at the corner of a step at 0.2 to 0.35 VDD, where the IP is off
   and every current is leakage; with a 5 us largest step it failed in the supply ramp instead.
   Steps of 100 us run at every corner.

A TRIM pin at 0.3 VDD without an operating point
   The inputs bench first ran an operating point and an AC sweep for each TRIM pin at 0, 0.3,
   0.5, 0.7 and 1 VDD. At ss and ss_bcs the whole IP's operating point with TRIM2 at 0.3 VDD
   (0.324 V, code 11 and code 1) failed in gmin and source stepping and fell back to ngspice's
   transient op, which reports the supply ramp's start with VDD at 0 V; the response was empty.
   At 0.25 VDD and at the rail the same operating point converges. A nodeset of the reference's
   running state, of the stage's nodes, larger or smaller rshunt and gmin, tighter or looser
   abstol and more gmin or source steps did not help. A DC sweep of the same pin from VSS showed
   I_B flat at 15.118 nA up to 0.65 VDD, and a sweep down from VDD fell into the reference's dead
   state (1.5 pA) at 0.35 and 0.3 VDD just after the stage switched, and back at 0.25 VDD. The
   reference's zero-current state is a second DC solution, and Newton's iterations from scratch
   at this one level reach neither. The bench now takes I_B from DC sweeps that start at the
   rail code's operating point and stop at VDD/2, so that no sweep crosses a threshold of the
   stage.

Bias operating point in the start-up's transient state
   With the input stages in, the bias bench's operating point at ff and 1.08 V failed in gmin and
   source stepping and fell back to ngspice's transient op, which stopped with KICK still low and
   the start-up injecting: 154 nA in IREF against 9.9 nA, and bias_supply read 90% at ff. A
   .nodeset of the running state (KICK and KS at VDD, PG, the NMOS stack and IREF) starts
   Newton's iterations there, and every operating point of the bench now converges on its own at
   all five corners (bias_supply 0.93% at ff, 1.14% at ff_wcs as before). The operating point
   with EN low, which fell back at tt, ss and ss_bcs because every node of the NMOS stacks is
   then held by leakage, is gone from the bench; the off current comes from the enable bench's
   transient of the whole IP.

Operating point of the model's block deck
   With a ptat_ref and a trim_mirror for each group of copies, the block deck's operating point at
   ss and ss_bcs fell back to ngspice's transient op and stopped (first CI run with the change).
   One reference with current copies into three trim_mirrors, and one bias set whose voltages
   ideal sources copy to the DC and noise groups, fell back as well, at ss and in the DC sweep at
   four corners; so did the deck as it stood before the change, once the input stages were in.
   Removing groups of copies showed no culprit: the bias with the AC copies converged, and adding
   any other group tipped it. The model bench now prints every node of the whole IP's operating
   point in its filter run, at the same corner and code, and starts the block deck's and the
   offset deck's copies from their counterparts' voltages by .nodeset (block_nodesets in
   asclowpass/model_bench.py). That left ff_wcs falling back, so a deck whose operating point
   falls back runs again with the next of a fixed list of shunts (1e14, 1e12, 1e15 ohm), and the
   bench stops when none converges on its own.

OTA cell bench at a crossing corner
   ``make crossings`` at 90f07bb: the ota_cell bench's operating point at cx_ff_1v08 fell back to
   ngspice's transient op and read g_ota = 0.0003 nS; the other three crossing corners and the CI
   corners converge. Not mended yet; the figure is no measurement, and the crossing row stays
   open (signoff/pending, ota_gm_crossing).

Offset from a transient
   The offset bench took the output's DC state from the last 2 ms of an 8 ms transient after the
   supply ramp, 45 runs a CI. An operating point at the picked code gives the same figures (offset
   sigma of 30 samples at tt 5.5006 mV from the transient, 5.5007 mV from the operating point)
   in a fraction of the time, so the bench now takes the operating point, and stops when VDD or
   the supply current shows a fallback or a dead reference.

The model drifted from the transistors
   model_agreement read 0.04 to 0.14% at 1e8377a and 0.45 to 1.22% after the CMFB tails moved
   from PB_FIX to PB_OTA (ff: transistors 1034.2 Hz, model 1021.7 Hz). The model's block deck fed
   its three OTA copies (AC, DC sweep, noise) and their six CMFBs from one bias set, so PB_OTA
   carried three OTAs and six CMFB tails against the IP's three OTAs and two tails, and PB_IN three
   G1 copies against one. Thin-oxide gates tunnel from the bias lines, and the extra gate current
   on a master moved its current: g1 read 32.88 nS in the block deck against 33.69 nS with the
   IP's load. Each group of copies now has its own ptat_ref and trim_mirror, loaded by exactly
   the IP's gates: spare OTAs make up the count, and each CMFB steers two OTAs as in the IP.
   model_agreement at ff read 0.03% with this change (model bench, schematic).

Pair coupling in the drawn OTA
------------------------------

The redraw balanced the pairs' wiring by length, but not by what lies beside it. In the extracted
netlist INN ran beside S for 31.8 um (3.21 fF against 0.39 fF from INP) and OUTN beside CMC
(3.29 fF against 0.40 fF), so a common-mode signal on S or CMC came out differential. The rules
bench now measures, for seven pairs of nets, the largest difference in their coupling to any
third net (row coupling_asymmetry, at most 0.5 fF). It read 3.50 fF on the previous drawing and
0.41 fF now. Figures below are from ``signoff extract signoff/ota.toml ota`` and rules.py on each
trial drawing.

Tracks of a pair with different neighbours
   INP lay between the ring's Metal2 guard and INN, INN between INP and S, OUTP beside PB and
   OUTN beside CMC. Each channel now has shield tracks, so that both nets of a pair sit between
   the same two neighbours: VSS INP INN VSS in the upper channel, VDD OUTP M1 VDD M2 OUTN VDD
   above it, VSS at both edges of the lower and middle channels, and VDD at both edges of the
   supply channel. Every track spans its whole channel, so no neighbour is shorter on one side.

Stubs of one pair at different depths
   With the shields in, OUTP still had 1.31 fF to CMC against 0.69 fF for OUTN, because the OUTP
   stubs ran four pitches deeper into the upper channel than the OUTN stubs, past the CMC gate
   stubs. The stubs of both nets of a pair now run as deep as the farther track, so both cross
   the same tracks.

Gate tabs of the PMOS sources
   Every source had its gate tab on the same side, so the CMC tabs of q11a and q11b faced OUTP
   drains and those of q12a and q12b faced dummies, and ST1 had q10's PB gate beside it while ST2
   had the tail. Each half of the source row is now ordered q11a q9 q7a tail q8a q10 q12a between
   dummies, with the gate tabs facing the tail (1.6 um gaps on either side of it). LS1/LS2 and
   ST1/ST2 went from 1.09 and 0.62 fF to 0.06 fF.

Gates of the 1/80 um row
   Mirrored about the centre, the row put the M1 gates (q3a) beside the end dummies and the two
   q6a (M2) fingers beside each other, and M1 had 2.0 fF more to VSS than M2 over the 80 um of
   poly. A shorted dummy at the centre gives each gate net a dummy twice.

Cascodes beside a tie and a dummy
   q6b sat 1.1 um from the centre tie and q5b 1.2 um from a 1/10 um dummy. The dummies are gone,
   and each 8 um finger now has a p+ tie on one side and the other device on the other. The gate
   tabs of q5b face the outer ties as those of q6b face the centre tie. With the tabs still facing
   the centre, the centre dummy's VSS stub beside a q6a gate contact left M2 0.65 fF above M1 to
   VSS. A matching VSS stub on one end dummy gained only 0.19 fF and was dropped.

Outer pair wells beside the dummy wells
   INP keeps 0.41 fF more to VSS than INN. Swapping the wells to INN INP INP INN moves the excess
   to INN (0.33 fF), so it comes from the outer wells standing beside the VSS dummy wells while
   the inner ones stand beside each other. A dummy well at the centre would remove it at 9.4 um
   more width, and is not drawn while the row holds.

One-well fault after the redraw
   The planted one-well patch still named the loop variables of an older ota.py and applied only
   with fuzz. It is now cut against the current script.
