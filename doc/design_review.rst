Design review
=============

The plan (asclowpass architecture) was reviewed before design work by reviewers who had no part
in it. Its findings are DR-1 to DR-7. Once the first figures from the kit were in, the plan was
changed in four places: trim_mirror gained the PB_IN output for G1, the measured slope factor
replaced the planning value, the OTA's output branches carry I_B + I_s, and the trim bench holds
its code over temperature and supply. The changed plan went to a fresh reviewer with the
specification alone, whose findings are CR-1 to CR-4. SR-1 and SR-2 are two cases from a second
reading of the plan. Every result below is from a schematic simulation (no layout exists yet):
the sign-off run inside .ci/run on the commit that carries this table, and for the noise split
``make noise-split`` on the same commit.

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
       gives far less g_mb per ampere, so f_-3dB would fall to about half and the trim would run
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
     - The bulk and well capacitance of a wide pair loads X and Y, lowers f_-3dB and raises Q.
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
     - trim bench: f_-3dB over 1.08, 1.2 and 1.32 V at the held code is 994 to 996 Hz (tt),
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
       while VDD moved, and a 3% supply sensitivity of I_B could push f_-3dB out of the 5% window.
     - serious
     - Hold the code picked at 27 C and measure at 1.08 and 1.32 V. The bench prints as f3db_hz
       the value furthest from 1 kHz.
     - Fixed. trim bench (locked row f3db_trimmed): 994.0 (tt), 994.6 (ss), 1023.2 (ff) Hz.

Checked and found sound by the reviewers: the node equations and Q = sqrt(C2/C1), the factor of
two of the floating caps, the tail and buffer headroom at ss, 0 C, 1.08 V, the bulk-source
junctions at ff, 70 C, 1.32 V, linearity with the kit's slope factor, and the CPU time of CI.
