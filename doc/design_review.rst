Design review
=============

The plan (asclowpass architecture) was reviewed before design work by reviewers who had no part
in it. Its findings are DR-1 to DR-7. Once the first figures from the kit were in, the plan was
changed in four places: trim_mirror gained the PB_IN output for G1, the measured slope factor
replaced the planning value, the OTA's output branches carry I_B + I_s, and the trim bench holds
its code over temperature and supply. The changed plan went to a fresh reviewer with the
specification alone, whose findings are CR-1 to CR-4. SR-1 and SR-2 are two cases from a second
reading of the plan. The results in this first table are from the first cut, all on the
schematic: the sign-off run inside .ci/run whose figures were recorded in commit cec31fc, and for
the noise split ``make noise-split`` on the same commit. The second round, below it, covers the
enable, the trim, the corners and the drawn OTA.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it, and its result
   * - DR-1
     - The thesis's slope factor (n = 1.3) would have set I_B and the caps. The kit's lv PMOS
       gives far less g_mb per ampere, so f\_-3dB would fall to about half and the trim would run
       out of code.
     - serious
     - Measure g_mb of the pair at its own V_SB before sizing. The planned 15/15 um device gives
       g_mb = 82 nS at 15 nA with the bulk at 0.40 V, (n-1)/n = 0.154, and the 10/30 um device
       that was built (see DR-7) gives 73.8 nS. I_B stayed at 15 nA, and the caps were sized from
       the OTA's simulated G of 36.4 nS.
     - ``make tables`` (tools/gmid.sp) writes tools/gmid/pair.txt at tt, ss and ff, and the
       sign-off's rebuilt check compares it with the committed copy. Trim codes: 7 (tt), 11 (ss),
       4 (ff), none at an end. Supply current 0.424 uA at tt.
   * - DR-2
     - Thermal noise with every branch device in weak inversion leaves no room for the 200 uVrms
       stretch row, and the plan's target was out of reach.
     - serious
     - Only the pair runs at high gm/ID. PMOS sources are long and narrow, and the output
       sources are split (see CR-1), which also lowers their noise.
     - noise bench: 184.9 (tt), 184.4 (ss), 189.1 (ff) uVrms. ``make noise-split`` at tt: G1
       35.7%, G3 33.2%, G2 and G4 15.2% each, buffer 0.7%. By device role over the four OTAs:
       pair 30.9%, fixed sources 21.3%, output composites 15.0%, load composites 14.5%,
       steered sources 12.7%, level-shifter sources 4.6%.
   * - DR-3
     - The bulk and well capacitance of a wide pair loads X and Y, lowers f\_-3dB and raises Q.
     - minor
     - Pair devices of 10/30 um (300 um^2). Their input capacitance is counted in C1 and C2.
     - ota bench, cin_ff: 352 fF (G3 case) and 335 fF (G1 case) at tt, 348 and 359 fF at ss and
       ff. The n-well part (90 fF an input) is an estimated wire load, since the MOS model leaves
       the well out.
   * - DR-4
     - Trim units switched off at their gates leak, so I_B grows when hot at ff and f3db_drift
       fails.
     - serious
     - PMOS units (0.75/30 um) off with their gates at VDD, a PMOS cascode on the unit drains,
       no lv NMOS standing off in a bias path.
     - trimleak bench, row trim_unit_leak (at most 1% an off unit): 0.70% at ff, 0.03% at tt.
       f3db_drift at ff: 1.58%.
   * - DR-5
     - With floating caps alone the common-mode pole at X is near 50 Hz, and a buildable cap at
       CMC leaves about 12 degrees of phase margin.
     - serious
     - Grounded cap_cmim of 1 pF a side at X and 0.5 pF a side at Y, nothing at CMC.
     - cmfb bench (locked row cmfb_stability): 70.2 (tt), 72.2 (ss), 67.1 (ff) degrees, unity
       gain at 11 to 18 kHz. cmstep bench (row cm_step) at tt: 1.27% overshoot, settled to 1%
       in 44 us.
   * - DR-6
     - A configuration of kind models runs no DRC, LVS or extraction, so the drawn OTA and its
       fault could not be judged.
     - serious
     - A second configuration, signoff/ota.toml of kind analog, comes with the OTA layout.
     - Not built yet: the OTA layout, signoff/ota.toml and the layout fault stand in
       signoff/pending.
   * - DR-7
     - A wide pair at ff and 70 C sits so deep in weak inversion that V_S falls below the load's
       drain and the pair leaves saturation.
     - minor
     - Pair W/L of 1/3 and a 1/21 um level shifter.
     - ota bench, row pair_saturation (at least 4 U_T at 70 C, 118 mV): 214 (tt), 283 (ss),
       130 (ff) mV.
   * - CR-1
     - Four low-gm/ID output-source gates on CMC (1.7 to 4.7 pF) put the CMC pole at 15 to
       41 kHz, on the loop's unity-gain frequency.
     - serious
     - Each output source is split into a fixed part on PB (about 12 nA) and a steered part on
       CMC (about 5 nA, 40 fF a gate). The CMFB senses with NMOS pairs that feed the CMC diode
       directly.
     - cmfb bench, as DR-5.
   * - CR-2
     - Parts of the plan still used the planning slope factor, so its linearity, offset and
       flicker budgets were stale (HD3 at 60 mVpp is 0.067%, not 0.04%).
     - minor
     - No circuit change. The project's figures are measured, and the pair area (300 um^2) was
       chosen from offset runs.
     - thd bench: 0.050% (tt), 0.071% (ss), 0.036% (ff) at 60 mVpp. offset bench: sigma 8.36 mV
       over 30 samples at tt.
   * - CR-3
     - The 1.077 ratio for PB_IN was taken from normalised coupling, and G1/G3 moves with the
       supply because G1's bulk follows VDD/2.
     - minor
     - Kept at 13:14 (1.0769), because the simulated G1/G3 at that ratio is within 0.2 dB at every
       corner. The -3 dB frequency is taken against the low-frequency gain (pytest case with a
       gain of 2.5).
     - ota bench, row g1_g3_match (within 0.3 dB): -0.12 (tt), +0.09 (ss), -0.21 (ff) dB.
       lowpass bench pass gain: -0.10 (tt), +0.07 (ss), -0.11 (ff) dB.
   * - CR-4
     - Holding the code over the supply has no budget, and picking it at the corner's own supply
       makes the step 0.24 V.
     - minor
     - The code is picked at 1.2 V and 27 C at every corner, then held at 1.08 and 1.32 V. The
       reference and mirrors are stacked for line rejection.
     - trim bench: f\_-3dB over 1.08, 1.2 and 1.32 V at the held code is 994 to 996 Hz (tt),
       995 to 996 Hz (ss) and 1019 to 1023 Hz (ff). bias bench, row bias_supply (at most 1%):
       0.17% (tt), 0.37% (ss), 0.73% (ff).
   * - SR-1
     - G1's bulks sit at VDD/2, so a tail sized for G1 alone is lost once the four OTAs share one
       drawn and extracted cell, and the DC gain falls by nearly a dB.
     - serious
     - Four identical ota cells. trim_mirror drives G1's PB from PB_IN, the trimmed current times
       1.0769.
     - Fixed. ota bench, row g1_g3_match, as CR-3.
   * - SR-2
     - The trim bench re-picked its code at each corner's single supply, so no run held the code
       while VDD moved, and a 3% supply sensitivity of I_B could push f\_-3dB out of the 5% window.
     - serious
     - Hold the code picked at 27 C and measure at 1.08 and 1.32 V. The bench prints as f3db_hz
       the value furthest from 1 kHz.
     - Fixed. trim bench (locked row f3db_trimmed): 994.0 (tt), 994.6 (ss), 1023.2 (ff) Hz.

Checked and found sound by the reviewers: the node equations and Q = sqrt(C2/C1), the factor of
two of the floating caps, the tail and buffer headroom at ss, 0 C, 1.08 V, the bulk-source
junctions at ff, 70 C, 1.32 V, linearity with the kit's slope factor, and the CPU time of CI.

Second round: enable, trim, corners and the drawn OTA
-----------------------------------------------------

Three runs on the whole IP showed where the first cut fell short (RV-1 to RV-4). The changed
plan (Changes to the plan) went to a fresh reviewer with the specification alone, whose
findings are PR-1 to PR-9. Unless a row names another run, every figure is from the sign-off
run inside .ci/run, with the OTA extracted from its drawn layout and the other blocks on the
schematic, on the commit that carries this table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it, and its result
   * - RV-1
     - EN low did not stop the IP. The NMOS master sinks in trim_mirror leaked at V_GS = 0,
       PB_OTA, PB_IN and PB_FIX sat at 1.09 to 1.10 V, and every tail and source mirrored the
       leak: 4.9 nA at tt, 2.2 nA at ss and 70 nA at ff, 70 C, 1.32 V.
     - serious
     - trim_mirror gets an EN port. PMOS clamps hold the three masters at VDD while EN is low,
       and a PMOS switch cuts every NMOS leg that hangs from a PMOS diode, in ptat_ref as well.
     - enable bench, rows enable_off_current (at most 10 nA), enable_resettle (at most 5 ms)
       and enable_restart_current (at most 2%): see the EN-low table in README.md.
   * - RV-2
     - The filter rows ran at code 7 at every corner, while the trim picks other codes away
       from tt.
     - serious
     - Every whole-filter bench picks its own code first (benches/pick_code.ctl, 27 C and
       1.2 V at the corner's process and passives) and prints it.
     - Every filter bench prints ``code``. Codes picked: 7 (tt), 11 (ss), 4 (ff), 1 (ss_bcs),
       14 (ff_wcs).
   * - RV-3
     - measure.f3db interpolated linearly in dB between two points, and read 5 to 14% low on a
       sparse sweep of an exact 1 kHz Butterworth response.
     - minor
     - A spline in log frequency over the points around the crossing, and a clear error for a
       sweep too coarse for 0.5%.
     - tests/test_measure.py: uneven and sparse grids within 0.5%, a coarse sweep refused.
       Passed.
   * - RV-4
     - At ff with wcs passives the trim picked code 13, and with mismatch codes 12 to 15, one
       sample at code 15 with 929 Hz. The passive crossings, not ss and ff, are the ends of the
       trim, and the first step was 7.1%.
     - serious
     - Passive crossings ss_bcs and ff_wcs as corners of every row. A multiplicative trim in two
       PMOS stages (steps 4.5 to 5.3%), a larger PTAT pair and NMOS mirror, and the reference
       resistor set so that both crossings keep about 10% of f\_-3dB to spare.
     - Row f3db_trimmed_mismatch (12 samples at ss, ff, ss_bcs and ff_wcs): see the mismatch
       table in README.md. Row trim_step (at most 5.5%): 5.27% at worst. Row trim_code_range
       (codes 2 to 13) is not met: codes 1 and 14 at the crossings, open in signoff/pending
       (doc/design_notes.rst, Trim range short of two spare codes).
   * - PR-1
     - With clamps alone the master sinks would still leak from VDD, about 10 nA at ff, 70 C.
     - serious
     - A long PMOS switch, off while EN is low, in series with each master leg, and the same in
       ptat_ref and the trim stages.
     - enable bench, EN-low current of the whole IP: 7.6 nA at ff and 7.5 nA at ff_wcs, of
       which the two bias blocks draw 1.1 nA (bias bench, idd_off_na).
   * - PR-2
     - CMC is not clamped, so the CMFB's leakage could be mirrored into the steered sources.
     - serious
     - None. The CMC node is a PMOS diode fed only by NMOS sense pairs whose tails are off once
       PB_FIX is clamped, so it carries pA.
     - enable bench: the whole IP with EN low stays within 10 nA at every corner (7.6 nA at
       worst, at ff).
   * - PR-3
     - A start-up that is not tied to EN injects while EN is low, or never fires when EN rises
       at a steady supply.
     - serious
     - The kick device injects only while EN is high (xs2), and xs5 pulls the kick node down
       while EN is low, so it fires when EN rises.
     - Row startup_enable_timing (10 ms ramp, EN at 5 ms and at 11 ms, ss and ff): 9.8 to
       12.5 ms from the start of the ramp. enable bench, resettle_ms: 1.1 to 1.4 ms.
   * - PR-4
     - The enable bench could pass a dead IP: with no input the 1% band has no fixed reference,
       and 20 ms is seven times the expected restart.
     - serious
     - 50 mV of DC at the input, the output must come back within 1% of its value before EN
       fell, the supply current within 2%, and the re-settling row is tightened to 5 ms. The
       EN-low current stays a transient figure (the EN-low operating point converges only
       through the transient fallback).
     - enable bench: resettle_ms 1.1 to 1.4 ms, idd_restart_pct at most 0.03%. tests/test_post.py
       checks the figures on a synthetic record, and a record that ends unsettled reads as the
       whole window.
   * - PR-5
     - Two factors taken from one diode add instead of multiplying (code 11 to 12 would step
       20%), and a factor on PB_OTA alone would move G1 against G3.
     - serious
     - TRIM2 takes units out of the coarse diode and TRIM3 adds units at its output, so the
       factors multiply, and both act ahead of the split into PB_OTA and PB_IN.
     - bias bench: trim_step_pct 5.27% at worst, trim_monotonic 1 at every corner, pb_in_ratio
       1.0769 to 1.0770. ota bench, row g1_g3_match: within 0.19 dB.
   * - PR-6
     - With F3/F2 = 1.218 the step from code 7 to 8 is 5.2%, with little margin to 5.5%.
     - minor
     - F2 = 17/14 and F3 = 31/21 (F2 squared within 0.1%), so every segment boundary steps 4.9
       to 5.0%.
     - bias bench: every step 4.4 to 5.27% at every corner.
   * - PR-7
     - Codes 2 to 13 leave only about 2.8% to centre the range at the crossings.
     - minor
     - Centre with the reference resistor (l=219u) once the reference was final. The two spare
       codes at each end are out of reach (doc/design_notes.rst).
     - trim bench: f\_-3dB at code 0 is 951 Hz at ss_bcs and at code 15 is 1049 Hz at ff_wcs,
       about 10% from the window edges at both ends.
   * - PR-8
     - Sixteen AC runs for each code search make the mismatch rows cost about two CPU hours.
     - minor
     - The search runs codes 0 and 15, then halves the interval four times (six AC runs).
     - Same codes as the full search at tt (code 7). CI wall time in README.md.
   * - PR-9
     - The supply for the 27 C reading is not stated, and the search and the run must share one
       mismatch sample.
     - minor
     - The code is picked at 1.2 V and 27 C, and f3db_trimmed is the worst of 1.08, 1.2 and
       1.32 V at 27 C. signoff keeps a run's mismatch sample across alterparam and reset.
     - trim bench: f3db_108_hz, f3db_120_hz and f3db_132_hz printed at every corner.

Checked and found sound by the second reviewer: EN high before VDD, clamp leakage with EN high,
a monotonic trim, the trim range of about 2.08 in current, reaching 1 kHz with mismatch at both
crossings, the corner set against the specification's ranges, and a reference sigma near 1%.
The reviewer suggested the mismatch phase-margin row also at ff_wcs, which was added.

Third round: sampling load, pin currents, bias tracking and matching
--------------------------------------------------------------------

Runs on the whole IP at the code that each corner's search picks, with the OTA extracted, showed
what an integrator would meet first (RV-5 to RV-11). The plan's section on driving a sampling
ADC, drawing every block and the fourth-order version was reviewed once by a fresh reviewer with
the specification alone (DR-8 to DR-12, in the design review of the plan). Figures are from
single-bench runs (``signoff sim``, OTA extracted) on the commits that made each change, unless
they name the sign-off run inside .ci/run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it, and its result
   * - RV-5
     - The four lv NMOS pull-downs of the EN inverters (0.15/80 um) tunnel from their gates, so
       39 nA flows into EN at tt, 5 nA at ss and 220 nA at ff. The current and enable benches
       averaged i(vsup) only, and the IP's 0.44 uA was really 0.48 uA at tt.
     - serious
     - EN and TRIM decoding on sg13_hv devices (DR-12). The current and enable benches print
       every pin's current, and supply_current is their sum.
     - current bench: EN draws 1.0e-7 nA at tt and at most 1.1e-7 nA at any corner (row pin_current,
       at most 1 nA), and the EN-low pin currents stay below 2e-5 nA (row pin_current_off).
       Supply current with every pin counted: 0.454 uA at tt (code 8), 0.381 to 0.554 uA over
       the five corners. enable_off_current 0.14 to 7.6 nA.
   * - RV-6
     - Into a 2 pF hold capacitor reset to VSS before each track phase (8 kS/s, 62.5 us of
       tracking), the held sample kept 30% of the signal: 20.7 mV of error on a 29.75 mV peak,
       because the PMOS follower turns off and its 17 nA source recharges 2 pF at 8.3 mV/us.
     - serious
     - The sampling bench and its rows come first. A buffer that senses each follower's current
       and turns on a PMOS boost source when it falls below a third of its bias met the reset case
       at tt and ff, but left the IP unbiased after the supply ramp at ss, so it is not in the IP.
     - sampling bench with the plain buffer: held error with reset 1.5 to 24.7 mV (row
       sample_error_reset, at most 0.25 mV) and common mode 10.7 to 156.9 mV off (row
       sample_common_mode, at most 5 mV), both open in signoff/pending. Keeping the last sample:
       0.009 to 0.063 mV (row sample_error_keep, met).
   * - RV-7
     - The start-up row judged only the output, and G1/G3 does not depend on the bias, so a
       reference stuck low would pass.
     - serious
     - The startup bench compares the supply current over the last 2 ms with the operating
       point at the picked code.
     - Row startup_current (at most 2%): 0.002 to 0.005% at tt, ss and ss_bcs. A reference
       that stays off reads 100%.
   * - RV-8
     - The cmfb bench took 180 degrees plus the phase at unity loop gain, so a loop of the wrong
       sign would read near 360 degrees less its lag and pass.
     - serious
     - The loop gain at 10 Hz must be positive and real, or the bench stops with an error, and
       the margin is taken against that.
     - cmfb bench: sign_x and sign_y print 1 at every corner. With the loop gain's sign
       inverted in a copy of the bench, the run stops with the error and the cmfb_stability row
       is not measured, so it fails.
   * - RV-9
     - The CMFBs ran on PB_FIX, which the trim does not move, while the OTAs' fixed output
       sources scale with the code. At ff_wcs X and Y sat 20 to 36 mV below VCM, and the
       pair_saturation row ran on a block bench at code 7 with its inputs at exactly 0.40 V.
     - serious
     - The CMFB tails take their bias from PB_OTA (DR-8). pair_saturation and g1_g3_match are
       measured inside the whole IP at the picked code (bench internal), with the block-bench
       rows kept beside them.
     - internal bench: X and Y within 2.3 to 9.9 mV of VCM (row integrator_cm, at most
       15 mV), pair V_SD at least 129.1 mV at ff_wcs (row pair_saturation, at least 118 mV), G1/G3
       -0.03 to +0.11 dB (row g1_g3_match). Before the change X and Y sat 20 to 24 mV low at
       ff_wcs.
   * - RV-10
     - The drawn OTA matched its pair but not its mirrors: the NMOS mirror row put the
       centroids of q3a/q5a and q4a/q6a 2.0 um apart, the PMOS sources were not interleaved, the
       pair rows had no dummies, no substrate ring stood near the input wells, and INP's Metal2 was
       34.6 um against INN's 15.8 um.
     - minor
     - Every matched group is placed about a common centre (the 1/80 um devices
       q3a q4a q5a q6a q6a q5a q4a q3a, the level shifters and output devices ABBA, the PMOS
       sources split on either side of a centre tap), dummy wells and devices at the row ends,
       a p+ ring round the pair's wells, and symmetric wiring. The drawing primitives moved to
       tools/layout/draw.py.
     - rules bench, row centroid_distance (at most 0.1 um): 0.000 um over seven groups.
       Wiring capacitance of D1/D2 within 1.4% (16% before), C1/C2 within 0.5%. Offset sigma,
       30 samples at tt: 5.50 mV in the CI run named in the fourth round. The 5.74 and 7.10 mV
       once given here for before and after the redraw were not reproduced by the same bench on
       the commit that recorded them (4.97 mV) and are withdrawn (RV-15); the kit's mismatch
       model has no gradient, so a redraw cannot lower it there.
   * - RV-11
     - The README began with the tools and the layout of the repository, not with what the IP
       is.
     - minor
     - The README opens with the IP and its block diagram, then the table of results.
     - README.md.
   * - DR-8
     - A CMFB on untrimmed PB_FIX cannot follow the OTAs' current at high codes and at the other
       ranges.
     - serious
     - CMFB tails on PB_OTA.
     - As RV-9. The other ranges come with the fourth-order version.
   * - DR-11
     - A plain flipped voltage follower has no design window over 1.08 to 1.32 V.
     - serious
     - Not used. The sensed boost above was tried instead.
     - As RV-6, open.
   * - DR-12
     - Small lv gates on EN cannot meet both the 1 nA pin rule and the 10 nA EN-low row.
     - serious
     - Every gate on EN and TRIM is sg13_hv (0.3/2 um), and the series enable switches are hv
       with their wells on their sources.
     - As RV-5. startup, startup_ramps and startup_enable_timing met at ss and ss_bcs (1.08 V,
       0 C): 2.5 ms, at most 11.5 ms and at most 12.5 ms.

Fourth round: input pins, the demo, records, the model and operating points
-----------------------------------------------------------------------------

Runs of the whole IP outside the project's benches showed what a pin left between the rails
does, and a fresh clone showed the demo failing (RV-12 to RV-17; RV-18, the drawn OTA's remaining
asymmetries, follows in its own section). The plan's paragraph on the input pins was reviewed
with the plan (design review of the plan, "Review of the input pins and the sampling drive").
Figures in the last column are from the CI run on a clean clone of commit 90f07bb (``signoff
run signoff/asclowpass.toml`` inside .ci/run, OTA extracted), unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it, and its result
   * - RV-12
     - Separate transients of the whole IP at code 7 with EN held between the rails: at ff the
       IP was off (below 10 nA) only up to 0.25 VDD and fully on only from 0.83 VDD, and from
       about 0.45 to 0.67 VDD the reference oscillated (PG between 1.01 and 1.32 V) and the IP
       drew up to 5.8 uA, 10.8 times its 538 nA. The PG clamp and the master clamps took EN
       directly while the series switches took ENB from an inverter with another threshold.
     - serious
     - One Schmitt-trigger input stage of sg13_hv devices for EN (ip/pin_input.spice), whose
       rail-to-rail outputs ENI and ENB alone drive every gate that EN controls. Inputs 0.3/20 um
       (NMOS) and 0.3/8 um (PMOS), feedback devices 0.3/120 um, 6 and 15 times weaker, sized from
       DC sweeps at ss and ff.
     - Bench inputs (EN in 29 steps of 2 ms from VSS to VDD and back, after the supply ramp, at
       every corner): row en_between_rails (at most 10% above the enabled current) 0.12 to 2.42%;
       en_on_level at 0.7 VDD (within 2%) 0.0000 to 0.0312%; en_off_level at 0.3 VDD (at most 10 nA)
       0.19 to 7.89 nA; en_pin_levels_current 0.000656 to 0.000793 nA. Bench pin_input: input_vih (at most 0.7 VDD)
       0.549 to 0.597 VDD, input_vil (at least 0.3 VDD) 0.393 to 0.465 VDD, input_stage_current (at most 50 nA) 1.0 to 28.2 nA.
   * - RV-13
     - At tt with one TRIM pin at VDD/2 and the others at code 7 or 8, f\_-3dB fell to 263 to
       514 Hz, below code 0 (723 Hz): the bit's inverter output was already near VSS, so the
       pass device was fully on while the pull-up, driven by the pin itself, was partly on, and
       current flowed from VDD into the trim master's diode.
     - serious
     - Each TRIM pin has its own input stage, and the pass device and the pull-up of each bit take
       its two complementary outputs, so they are never on together.
     - Bench inputs, each pin in turn swept from VSS and from VDD to VDD/2 with the others at the
       picked code: row trim_pin_levels (I_B at 0.3 and 0.7 VDD against the rail, within 0.5%)
       0.0028 to 0.0075%; input_pin_levels_current (at most 1 nA) 0.000648 to 0.000792 nA. At VDD/2 each pin keeps
       the code from which it came (doc/results.rst, the input table). The bench takes I_B rather
       than f\_-3dB because an operating point at 0.3 VDD for TRIM2 at ss did not converge from
       scratch (doc/design_notes.rst, A TRIM pin at 0.3 VDD without an operating point).
   * - RV-14
     - ``make demo`` on a fresh clone stopped with "unknown subckt ... sg13_hv_pmos": the demo's
       deck loaded only the lv models.
     - serious
     - tools/demo.py loads the hv models as well and picks its code with benches/pick_code.ctl.
       .ci/run runs ``make demo`` on the clean clone and checks that build/demo/response.png
       exists and that the printed f\_-3dB lies within the f3db_trimmed limits.
     - .ci/run: make demo printed f\_-3dB = 986.3 Hz at tt and wrote build/demo/response.png.
   * - RV-15
     - The datasheet and this review gave the offset sigma as 5.74 mV before the OTA redraw and
       7.10 mV after, while CI at b48c40c and the same bench at the commit that wrote the record
       gave 4.97 mV; the README still said 7.80 mV. The datasheet gave the drawn OTA as 63.6 by
       259.9 um against 68.4 by 219.1 um in the GDS, and both tables carried a note that they
       predated four design changes.
     - minor
     - tools/results.py writes the README's table and doc/results.rst (rows, mismatch spreads,
       the drawn OTA's rows and the figures beside them) from one whole run, and the datasheet
       includes it. ``make results RUN=...`` names the run. The stale notes are gone. The
       before-and-after offset figures of RV-10 are not renewed: the drawing before the redraw
       no longer exists in the project.
     - This commit's README, datasheet and doc/results.rst, from the CI run named above. Offset
       sigma, 30 samples at tt: 5.50 mV. Drawn OTA: 14533 um^2 (ota.area_um2). tests/
       test_results.py covers the generator (reading, worst case, markers, a missing figure).
   * - RV-16
     - model_agreement read 0.04 to 0.14% at 1e8377a and 0.45 to 1.22% later (ff: transistors
       1035.26 Hz, model 1022.67 Hz), still within its 5% limit.
     - minor
     - The cause was the CMFB tails' move from PB_FIX to PB_OTA: the model's block deck fed its
       three OTA copies and six CMFBs from one bias set, so PB_OTA carried three more CMFB
       tails than in the IP and PB_IN three G1 copies, and the thin-oxide gates' tunnelling
       current moved the masters (g1 32.88 nS against 33.69 nS at ff). Each group of copies now
       has its own ptat_ref and trim_mirror, loaded by exactly the IP's gates (spare OTAs make
       up the count). The copies start from the whole IP's node voltages (.nodeset), since the
       deck's operating point failed at ss from scratch. The planted pb_in_ota_fingers fault,
       whose block deck found no DC operating point on the faulted copy, is caught again.
     - Row model_agreement 0.04 to 0.12%. Fault pb_in_ota_fingers caught by model_pass_gain in
       the same run (caught by model_pass_gain: -0.592 dB at tt, 3 of 5 corners outside -0.5 to +0.5 dB).
   * - RV-17
     - signoff noted that the bias and sampling benches' operating points converged only by
       ngspice's transient fallback. In the sampling bench the clocks came from ideal sources
       while the IP ramped; in the bias bench the operating point at ff and 1.08 V stopped in the
       start-up's transient state (KICK low, 154 nA in IREF, bias_supply 90%), and the one with
       EN low had every node of the NMOS stacks held by leakage alone.
     - serious
     - Sampling bench: the clocks come from inverters on the ramped supply, and its operating
       point converges on its own. Bias bench: a .nodeset of the running reference (KICK, PG,
       the NMOS stack and IREF) starts Newton's iterations, and every operating point converges
       on its own; the EN-low operating point is gone, and the off current comes from the enable
       bench's transient of the whole IP (enable_off_current). Each bench says which it is.
     - bias bench at all five corners, no transient fallback: bias_supply 1.16 (open
       at ff_wcs after three recorded attempts, as before), trim_step 5.27. Sampling bench:
       sample_error_keep 0.008 to 0.010 mV. The run's log holds no "Transient op started" in the bias,
       sampling and inputs benches (0 in the logs of the bias, sampling and inputs benches).

The drawn OTA's remaining asymmetries
-------------------------------------

A reading of the extracted OTA against its own symmetry, after the redraw of RV-10. Figures are
from ``signoff extract signoff/ota.toml ota`` and the rules bench on the extracted layout
(parasitics "c").

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it, and its result
   * - RV-18
     - q6b's fingers sat 1.1 um from the centre p+ tie while q5b's outer sides sat 1.2 um from an
       NMOS dummy, so the two cascodes saw different neighbours. On Metal2, INN ran beside S for
       31.8 um (INN to S 3.21 fF against INP to S 0.39 fF) and OUTN beside CMC (3.29 fF against
       0.40 fF for OUTP), so a common-mode signal on S or CMC became differential. Over the seven
       pairs of nets that the OTA's symmetry pairs, coupling to one third net differed by up to
       3.50 fF (OUTP and OUTN to PB).
     - serious
     - Each cascode finger has a tie on one side and the other cascode on the other. Shield
       tracks on VSS and VDD give both nets of each pair the same neighbours, every track spans
       its channel, and the stubs of a pair run equally deep. A centre dummy in the 1/80 um row,
       and PMOS sources ordered about the tail with their gate tabs facing it (design notes,
       Pair coupling in the drawn OTA).
     - ``signoff run signoff/ota.toml``: SIGNOFF PASS. Row coupling_asymmetry (at most 0.5 fF)
       0.406 fF, INP and INN to VSS, with centroid_distance 0.000 um, DRC and LVS clean and the
       fault ota_one_well caught. rules.py's measurement has its own tests in test_rules.py.
