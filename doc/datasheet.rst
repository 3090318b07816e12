asclowpass datasheet
====================

asclowpass is a 1 kHz second-order Gm-C low-pass filter on IHP SG13G2 (sg13_lv devices). It
sits ahead of a slow ADC in the vibration and strain channels of a condition-monitoring chip,
runs from 1.08 to 1.32 V on 0.439 uA at tt, and drives a 2 pF sampling load on each output.
Its four transconductors are the bulk-driven modified symmetrical OTA with composite transistors
in weak inversion of E. D. C. Cotrim, "An ultra-low-voltage, ultra-low-power CMOS transconductance
amplifier for low-frequency Gm-C applications" (title translated from Portuguese, Federal
University of Itajuba, 2011), ported from a 0.35 um n-well process. A PTAT reference and a
4-bit trim set their current, so that f\_-3dB is trimmed once at 27 C and then moves at most
2.91% from 0 to 70 C.

The IP has no synthesised logic. The trim code is four static pins set at test, and EN and each
TRIM pin pass through their own Schmitt-trigger input stage of thick-oxide transistors
(ip/pin_input.spice), so there is no RTL, logic flow or logic fault to build.

Every figure in this datasheet names its run. The tables of rows and of the figures beside them
are doc/results.rst, written by ``make results`` from the CI run on a clean clone of commit
90f07bb and included below.

Block diagram
-------------

::

               TRIM[3:0]          EN
                  |                |
            +-----v-------+   +----v-----+
            | trim_mirror |<--| ptat_ref |   IREF: PTAT current
            +--+-----+--+-+   +----------+
         PB_IN |     |  | PB_FIX (buffer)
               | PB_OTA (OTAs and both CMFB tails)
    INP/INN +--v--+  X  +-----+  Y  +-----------+
    -10k--->| G1  |--+--| G2  |--+--| sf_buffer |--> OUTP/OUTN (2 pF each)
            +-----+  |  +-----+  |  +-----------+
               C1 ===+     C2 ===+      (cap_cmim, floating halves and grounded parts)
            +-----+  |  +-----+  |
            | G3  |<-+--| G4  |<-+      G3: Y -> X, G4: Y -> Y, both inverting
            +-----+     +-----+
        cmfb on X steers G1 and G3's output sources, cmfb on Y those of G2 and G4

With equal G and floating caps, H(s) = G1 G2 / (C1 C2 s^2 + C1 G4 s + G2 G3), so C1 = 2 C2
gives a Butterworth response and the pass-band gain is G1/G3. G1's inputs sit at VDD/2 and those
of G2 to G4 at the 0.40 V internal common mode, where the bulk-driven pair gives more g_mb per
ampere, so G1 is fed from PB_IN with 14/13 of the trimmed current. The four OTAs are one
identical cell, drawn and extracted (tools/layout/ota.py).

.. list-table:: Blocks
   :header-rows: 1
   :widths: 14 22 64

   * - block
     - file
     - job
   * - pin_input
     - ip/pin_input.spice
     - Schmitt-trigger input stage of sg13_hv devices, one for EN and one for each TRIM pin, with
       rail-to-rail complementary outputs; the only gates that a pin drives
   * - ptat_ref
     - ip/ptat_ref.spice
     - PMOS beta multiplier on rppd (about 2.9 MOhm), start-up, enable switches and clamp
   * - trim_mirror
     - ip/trim_mirror.spice
     - the five input stages, fine stage (19 + code[1:0] units), coarse stage (TRIM2 in the
       diode, TRIM3 at the output), masters PB_OTA, PB_IN and PB_FIX with EN clamps
   * - ota
     - ip/ota.spice
     - bulk-driven pair (10/30 um in split wells, ABBA), composite loads with level shifters,
       split output sources, 66.4 nA at tt
   * - cmfb
     - ip/cmfb.spice
     - NMOS differential-difference sense into the CMC diode, about 15 nA each
   * - sf_buffer
     - ip/sf_buffer.spice
     - two PMOS followers, each in its own n-well, 39.6 nA
   * - asclowpass
     - ip/asclowpass.spice
     - the instances, the integrating cap_cmim and the pair wells' junction capacitance

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - INP, INN
     - input
     - differential signal around VDD/2, each through a 10 kOhm source resistor
   * - OUTP, OUTN
     - output
     - filtered differential output into 2 pF each, common mode 0.55 to 0.75 V over the corners
   * - VCM
     - input
     - internal common-mode reference, 0.40 V, driven from the bench
   * - EN
     - input
     - CMOS level into a Schmitt-trigger stage: high at 0.7 VDD and above, low at 0.3 VDD and
       below, with hysteresis between (V_IH, V_IL and the hysteresis at each corner in the
       input-stage table below). High runs the filter. Low stops the reference, clamps the bias
       masters to VDD and leaves only leakage. A level between the rails gives one of the two
       states, never a current above the enabled one (row en_between_rails).
   * - TRIM3 to TRIM0
     - input
     - static CMOS levels, each through its own Schmitt-trigger stage as EN; trim code 0 to 15,
       I_B = IREF (19 + code[1:0])/20 (21 + 10 TRIM3)/(17 - 3 TRIM2) (13/11). A pin at 0.3 or
       0.7 VDD gives the same I_B as at the rail (row trim_pin_levels), and a pin at VDD/2 keeps
       the state from which it came.

Operating conditions
--------------------

Every figure below holds over these conditions unless its row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - condition
     - range that was run
   * - supply VDD
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 70 C
   * - process
     - sg13_lv tt with typical passives, ss with wcs and ff with bcs resistors, capacitors and
       HBT, and the two crossings below
   * - passive crossings
     - ss_bcs (ss, resistors and capacitors bcs, 1.08 V, 0 C) and ff_wcs (ff, wcs, 1.32 V, 70 C),
       where the transistors and the passives pull f\_-3dB furthest apart
   * - input common mode
     - VDD/2 (0.54 to 0.66 V over the supply range). No other input common mode was run.
   * - input signal
     - up to 100 mVpp differential in the benches of the rows, up to 0.4 Vpp in the model
   * - source resistance
     - 10 kOhm in series with each input
   * - VCM
     - 0.40 V
   * - load
     - 2 pF from each output to VSS. Into a sampling ADC whose 2 pF keeps its last sample
       (8 kS/s, 62.5 us tracking through a transmission gate) the held sample meets
       sample_error_keep (0.0077 to 0.0096 mV). An ADC that resets its capacitor to VSS before
       each track phase fails sample_error_reset (1.48 to 24.72 mV) and sample_common_mode
       (10.5 to 157.5 mV), both open (CI run of 90f07bb, extracted OTA in the schematic filter)
   * - trim code
     - picked at 27 C and 1.2 V (below), then held over supply and temperature

The corners of the three locked rows are tt (1.2 V, 27 C), ss (1.08 V, 0 C) and ff (1.32 V,
70 C). Every row also runs at the two crossings.

Trim procedure
--------------

At test the code is searched at 27 C and 1.2 V with an AC sweep: codes 0 and 15 first, then a
binary search between them, and the code whose f\_-3dB lies nearest 1 kHz is kept on the TRIM
pins. The benches do exactly this in benches/pick_code.ctl before each measurement, so every
figure below is at the code that the search picked at its own corner (7 at tt, 11 at ss, 5 at ff, 1 at ss_bcs, 14 at ff_wcs).
The steps between codes are at most 5.27% (trim_step), so the trimmed f\_-3dB
lands within 2.7% of 1 kHz before temperature and supply move it. f\_-3dB against code at every
corner is in doc/sweeps.md.

.. image:: f3db_code.png

Sources of the figures
----------------------

The figures come from three kinds of run, named in each table:

- **CI**: ``signoff run signoff/asclowpass.toml``, whole, inside ``.ci/run`` on a clean clone of
  commit 90f07bb, with an empty HOME. Every filter bench runs the whole IP with the four OTAs
  replaced by the extracted layout (parasitics "c") and the other blocks (input stages,
  reference, trim, CMFB, buffer and capacitors) as transistor-level schematics, on ngspice 45
  with the SG13G2 models from PDK_ROOT. ``make results`` writes its tables into
  doc/results.rst.
- **sweeps**: ``make sweeps`` (tools/sweeps.py), nominal transistor runs of the same netlist over
  every code and over temperature, run on commit 90f07bb. doc/sweeps.md holds its tables.
- **model**: asclowpass/model.py, built at each corner from the block runs of the model bench.
  Its long records come from ``make long-records`` (tools/long_records.py), whose tables are in
  doc/long_records.md.

Electrical characteristics
--------------------------

Every row at the code that each corner's search picked, with the mismatch rows and the figures
that the benches print beside them. Source: CI (extracted OTA in the schematic filter); the
tables are generated, not typed.

.. include:: results.rst

Notes on the rows
~~~~~~~~~~~~~~~~~

- Two of the project's rows are open in signoff/pending, each after three recorded attempts
  (doc/attempts/). trim_code_range asks for two spare codes at each end, and the picked codes
  run from 1 (ss_bcs) to 14 (ff_wcs). bias_supply reads 1.16% at
  ff_wcs, while f3db_trimmed holds over the same supply range there.
- sample_error_reset and sample_common_mode (row "load" above) are open in signoff/pending:
  the PMOS followers' 20 nA sources recharge a 2 pF capacitor reset to VSS too slowly. The IP
  supports a sampling ADC that keeps its last sample.
- Every simulation puts 1e13 ohm from each node to ground (ngspice's rshunt, 0.1 pA/V), so that
  the operating points converge (doc/design_notes.rst, Leakage-held nodes of the input stage).
  The pins' currents with EN high or low, below 1e-3 nA, are mostly that shunt; the thick-oxide
  gates themselves draw about 1e-7 nA.
- The supply current rows count every pin: VDD, EN and the four TRIM pins, each by magnitude.
  The off current comes from a transient of the whole IP (enable bench), because an operating
  point with EN low converges only through ngspice's transient fallback.
- The input stage's V_IH and V_IL come from DC sweeps of one stage (bench pin_input): a ramp
  of a volt a millisecond already moves them at ss and 0 C, where the stage switches in weak
  inversion. In the whole IP, EN steps from VSS to VDD and back in 2 ms steps (bench inputs),
  and each TRIM pin is swept from its rails to VDD/2 with the IP's operating point carried from
  the rail code.

Plots
-----

Response over the corners at each corner's supply and temperature and the picked code (sweeps):

.. image:: response_corners.png

f\_-3dB against temperature at the picked code (sweeps):

.. image:: f3db_temperature.png

THD against amplitude without mismatch (model, with transistor points from the thd bench):

.. image:: thd_amplitude.png

Output noise density (transistor .noise from the model bench's filter run, CI's netlist, with the
model's estimate dotted):

.. image:: noise_spectrum.png

THD with mismatch at tt (model, 1000 draws, with the 10 transistor samples):

.. image:: thd_histogram.png

Start-up after a 1 ms supply ramp (sweeps):

.. image:: startup.png

OTA layout
~~~~~~~~~~

The four OTAs are one drawn cell, ota (``make layout``, picture with ``make layout-png``), of
64.0 by 227.1 um (14,533 um^2, from the GDS). From the bottom up it holds the 1/80 um load and
output devices, the level shifters beside the 16/10 um output devices, the bulk-driven pair inside
a p+ ring, and the PMOS sources in one VDD well. Each pair of matched devices shares one centroid,
and the two members of each differential pair of nets have the same neighbours:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - devices or nets
     - placement
   * - q1, q2 (pair)
     - four 5/30 um halves in their own n-wells, INP INN INN INP, with a dummy well on VSS at
       each end. Each input's two wells have 473.9 um^2 and 157.7 um of edge in all.
   * - q3a to q6a (1/80 um)
     - 0.5 um fingers q3a q4a q5a q6a, a dummy, q6a q5a q4a q3a, with a dummy at each end, so the
       gates on M1 and on M2 each stand beside a dummy twice
   * - q3b, q4b (level shifters)
     - ABBA in two groups, each between two dummies
   * - q5b, q6b (output devices)
     - 8 um fingers q5b q6b, a tie, q6b q5b, between two more ties. Each finger has a tie on one
       side and the other device on the other, with its gate contact facing the tie.
   * - PMOS sources
     - the two halves of the row mirrored about a centre tap, each ordered q11a q9 q7a tail q8a
       q10 q12a between dummies, with the gate contacts facing the tail
   * - Metal2 tracks
     - every track spans its channel. Shields on VSS or VDD put each pair between the same two
       neighbours (VSS INP INN VSS, VDD OUTP M1 VDD M2 OUTN VDD), and the Metal1 stubs of both
       nets of a pair reach equally deep into the channel.

The cell's own rows (g_ota, coupling_asymmetry, centroid_distance, tie_distance, wide_spacing)
are in the table "The drawn OTA alone" of doc/results.rst, from ``signoff run
signoff/ota.toml`` inside the same CI run (extracted layout, parasitics "c"), whose area figure
is ota.area_um2 = 14533 um^2.

The same run finds DRC and LVS clean and catches the planted one-well fault. The kit's KLayout DRC
deck with its antenna rules (``make kit-drc``) finds no error on the same GDS, with the fill
density rules left out, since a block has no fill. The kit's KLayout LVS deck (``make kit-lvs``,
on a copy of ip/ota.spice with M lines under build/kit_lvs) reports a match.

The coupling of each pair to its worst third net, before and after the last redraw (rules bench,
extracted):

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - pair
     - worst third net before
     - before (fF)
     - after (fF)
   * - INP, INN
     - VSS
     - 38.58 / 35.50
     - 42.03 / 41.62
   * - OUTP, OUTN
     - PB
     - 4.25 / 0.76
     - 0.88 / 0.87
   * - D1, D2
     - VSS
     - 13.31 / 12.50
     - 13.18 / 12.88
   * - M1, M2
     - VSS
     - 81.63 / 79.62
     - 83.80 / 83.57
   * - C1, C2
     - VSS
     - 3.29 / 2.28
     - 9.07 / 9.12
   * - LS1, LS2
     - VSS
     - 0.83 / 1.92
     - 1.09 / 1.11
   * - ST1, ST2
     - VDD
     - 2.37 / 2.99
     - 6.12 / 6.12

After the redraw the worst third nets are VSS for INP/INN (0.41 fF), OUTP/OUTN (0.18 fF) and
D1/D2 (0.30 fF), C2 and C1 for M1/M2 and C1/C2 (0.26 fF), and ST and LS for the source pairs
(0.06 fF). The g_ota crossings read 41.23 nS at ss_bcs and 30.43 nS at ff_wcs (``make crossings``
at 90f07bb, doc/crossings.md, listed in signoff/pending). At the cx_ff_1v08 crossing the ota_cell
bench's operating point fell back to ngspice's transient op, so that figure (0.0003 nS) is no
measurement.

.. image:: ota_layout.png

The model
---------

asclowpass/model.py holds the filter as its equations. Each OTA is a transconductance G with a
first-order lag, a large-signal transfer I_T tanh(V_id / (2 n_b U_T)) and an input-referred noise
of white and flicker parts. The node admittances at X and Y add the cap_cmim, the OTAs' input
and output capacitance and their output conductance, and the biquad and its noise follow from
the node equations. The buffer is a gain with a lag and its own noise. Pair mismatch enters as
an input offset of each OTA, which shifts its tanh and gives the second harmonic.

The model bench (``model`` in signoff/asclowpass.toml, asclowpass/model_bench.py) builds the
model at each corner from block runs on CI's netlist:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - parameter
     - block run
   * - G, lag, input capacitance
     - AC of G1 (inputs at VDD/2, PB_IN) and G3 (inputs at the internal common mode, PB_OTA),
       outputs to AC ground, at the code and bias from ptat_ref and trim_mirror
   * - output conductance and capacitance
     - AC drive of one OTA's outputs with its inputs quiet
   * - I_T and n_b
     - DC sweep of the differential input from -0.2 to +0.2 V, outputs shorted, tanh fitted
   * - noise densities
     - .noise of G1, G3 and the buffer, white and flicker parts fitted from 1 Hz to 1 kHz
   * - capacitance at X, Y and the inputs
     - AC of gmc_core's cap_cmim at the corner
   * - offset sigma
     - 32 OTA copies under the kit's mismatch models, one fixed seed

It also picks the code as the trim bench does and runs the whole filter's AC, .noise and a
60 mVpp transient at that code, and prints the model's figures beside the transistors'. The
table "Model against the transistors" of doc/results.rst gives them at each corner from CI.
Each group of the block deck's copies (AC, DC sweep, noise) has its own ptat_ref and
trim_mirror, loaded by exactly the gates of the IP, because thin-oxide gates tunnel from the bias
lines and a heavier load moves the masters' current (doc/design_notes.rst, The model drifted
from the transistors). Every copy starts its operating point from the node voltages of its
counterpart in the whole IP at the same corner and code.

The model's noise is an estimate from the blocks' .noise densities, as is the transistors'
figure, which comes from .noise of the whole IP. ngspice's devices make no noise in a transient.

A planted fault checks that the model takes its parameters from the block runs.
tests/faults/pb_in_ota_fingers.patch draws PB_IN with the 13 fingers of PB_OTA. G1 then runs at
the current of G3, the model's pass-band gain falls by about 0.6 dB, and the model_pass_gain row
fails on the patched copy.

Long records
~~~~~~~~~~~~

``make long-records`` (tools/long_records.py) builds the model at the five corners from a model
bench run, runs the records below on it, and checks two of them on transistors. Its tables are
in doc/long_records.md, generated by the same command on commit 90f07bb (the design of the CI run
above). It took 1150 s on this machine, beside ``make sweeps`` and ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - record
     - result
   * - THD with mismatch, 1000 draws at tt, 250 Hz (model)
     - 60 mVpp: median 0.055%, worst 0.103%, none above 1%. 100 mVpp: median 0.145%, worst
       0.207%, none above 1%. Ten transistor samples of the thd bench give 0.049 to 0.086% and
       0.133 to 0.191%.
   * - long output spectrum, 8 s with a 60 mVpp tone at tt (model)
     - the noise floor of the record integrates to 181.7 uVrms from 1 Hz to 1 kHz, against
       181.1 uVrms from the model's .noise densities and 181.2 uVrms from the transistors' .noise
   * - dynamic range, 1% THD against the output noise (model)
     - 53.1 dB (ss_bcs) to 55.3 dB (ff_wcs), 54.2 dB at tt, where 1% THD is reached at 264.4 mVpp
       at the input. The thd bench at that amplitude gives 1.085% on transistors at tt.
   * - f\_-3dB against code and temperature (transistors)
     - ``make sweeps``, doc/sweeps.md and the plots above

The model's histogram sits below the transistor samples. Only the input offsets of the four
OTAs are drawn, while mismatch also unbalances the two halves of each OTA, which the model
leaves out (doc/design_notes.rst, Model). The model's THD is therefore a lower estimate, and the
transistor samples are the figure that the thd_mismatch row holds.

Changes from the 0.35 um design
-------------------------------

The transconductor is the modified symmetrical OTA of E. D. C. Cotrim, "An ultra-low-voltage,
ultra-low-power CMOS transconductance amplifier for low-frequency Gm-C applications", Federal
University of Itajuba, 2011 (cited below as the thesis). There it was built in a 0.35 um n-well
process with 3.3 V devices and ran from 0.8 V with 10 nA in each branch (sections 4.2 and 4.3).
We kept its core: a bulk-driven PMOS pair with each device in a separate n-well, and NMOS
composite loads with diode level shifters. The thesis biases its devices in weak inversion. Most of
what changed was forced by the sg13_lv devices, and the rest by the filter around the OTA.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - figure
     - 0.35 um design (thesis section)
     - SG13G2 (tt, 27 C unless noted)
   * - supply
     - 0.8 V minimum (4.2, 4.4)
     - 1.08 to 1.32 V
   * - g_mb/g_m of the pair
     - 0.2 to 0.3, a general range, no figure for the process (2.1)
     - 0.183, so (n-1)/n = 0.154 (10/30 um, 15 nA, bulk at 0.40 V)
   * - pair W/L
     - 500/2 um (4.3)
     - 10/30 um, two 5/30 um halves a side in four wells
   * - pair gm/ID
     - not stated
     - 27, with g_mb/I_D of 4.9 /V
   * - bias current a branch (I_B)
     - 10 nA, 5 nA in Q9, Q10 and Q12 (4.3)
     - 15 nA, 10.6 to 21.9 nA over the trim codes
   * - OTA current
     - 45 nA without the reference (4.3)
     - 66.4 nA
   * - transconductance
     - 70 nS simulated, 66 nS measured (4.5)
     - 36.4 nS design value, 35.82 nS extracted (code 7)
   * - upper to lower W/L of the NMOS load composite
     - 4 (80/10 over 20/10 um), level shifter at half the lower current (3.1, 4.3)
     - 3.8 (1/21 over 1/80 um), level shifter at 1.6 of 16.5 nA
   * - upper to lower W/L of the NMOS output composite
     - 8 (160/10 over 20/10 um) (4.3)
     - 128 (16/10 over 1/80 um)
   * - V_DS of the lower composite device
     - at least 3 U_T, 77.55 mV (4.3)
     - 0.116 V (load), about 0.18 V (output)
   * - output stage
     - single-ended, 1:1 PMOS composite mirror Q7, Q8 (6, 960/10 over 160/10 um) (3.1, 4.3)
     - fully differential, split PMOS sources, one CMFB per integrator
   * - bias reference
     - off chip, a trimpot set for 10 nA at the I_ref pin (4.5)
     - on-chip PTAT on rppd, IREF 7.9 nA, 4-bit trim
   * - capacitance
     - 25 pF load, integrator time constant 17.4 ms simulated and 18.4 ms measured (4.4, 4.5)
     - cap_cmim, C1 floating 2 x 50.6 um squares, C2 2 x 33.3 um squares, grounded 1 pF (X)
       and 0.5 pF (Y) a side
   * - filter use
     - one integrator as a demonstration (4.5)
     - four OTAs in a second-order 1 kHz low-pass
   * - current with EN low
     - none described
     - 0.73 nA (7.64 nA at ff)

Body factor, bias current and capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the thesis G = 2 (n-1)/n I_B/U_T (section 3.1), and the body effect is taken at 20 to 30% of
g_m (section 2.1). SG13G2's thin oxide gives the lv PMOS far less body effect per ampere. The kit's
tables give the pair g_mb = 73.8 nS against g_m = 404 nS at its operating point, that is
(n-1)/n = 0.154. Had I_B and the capacitors been sized from the thesis's slope factor, f\_-3dB
would have landed near half of 1 kHz and the trim would have run out of code. I_B was kept at
15 nA a branch, and C1 and C2 were sized from the OTA's simulated G of 36.4 nS rather than from n.

C1 = 2 C2 gives the Butterworth response. Each is two floating cap_cmim halves with swapped plates
and a grounded part on each side for the common-mode loop. The floating halves are 4.6% above the
formula value, because G lags 2.4 degrees at 1 kHz, which raises Q and f\_-3dB. The pair's input
capacitance (335 to 359 fF) is counted in C1 and C2.

Fully differential output
~~~~~~~~~~~~~~~~~~~~~~~~~

The thesis folds one side onto the other through a PMOS composite mirror and has one output. Our
cell is fully differential. The NMOS output composites copy each load 1:1 onto OUTP and OUTN, and
each output is pulled up by a PMOS source. Swapping the input wires makes G3 and G4
inverting, so the four transconductors are one identical cell.

Each integrator has a CMFB, on X for G1 and G3 and on Y for G2 and G4. We split each output
source into a fixed part on PB (2/45 um, about 12 nA) and a part on CMC (0.15/40 um, about 5 nA).
With the whole current steered, the four source gates put 1.7 to 4.7 pF on CMC and its pole sat on
the loop's unity-gain frequency. A third of the current leaves about 40 fF a gate. The CMFB senses
with NMOS pairs whose VCM-side drains feed the CMC diode directly, because a PMOS sense pair with
an NMOS mirror put a pole near 6 kHz on the mirror node (52 to 54 degrees). Floating caps alone
leave the common-mode pole at X near 50 Hz, hence the grounded cap_cmim at X and Y, with nothing
at CMC. The worse common-mode loop keeps 67.0 to 73.0 degrees over the corners.

Composite transistors
~~~~~~~~~~~~~~~~~~~~~

In both processes the NMOS share the p substrate (thesis, section 2.3), and here the lv NMOS
bulks are on VSS. The upper device of an NMOS composite therefore carries body effect, and the
thesis's same-well rule applies rather than the split-well one. Its 3 U_T rule assumes weak
inversion, but the load's lower device (1/80 um) runs at V_GS 0.24 V and 16.5 nA, in moderate
inversion, where 4.5 U_T of V_DS does not saturate it. We took the ratios from the kit's gm/ID
tables and a sweep of the 80 um device instead. The 1/21 um level shifter on 1.6 nA sets the lower
device's V_DS to 0.116 V at tt. The output composite's upper device is 16/10 um, which lifts its
inner node to about 0.18 V and brings the output conductance from 0.54 nS to 0.15 nS, at a
mirror gain of 1.04. There are no PMOS composites left, since the outputs use plain PMOS sources.

Bulk-driven pair
~~~~~~~~~~~~~~~~

The thesis's 500/2 um pair is wide and short. Ours is 10/30 um, because a low W/L raises V_S by
about 30 mV. At ff and 70 C a 15/15 um pair put V_S at 0.225 V, too low for the 4 U_T (118 mV)
of V_SD that the pair needs above the level-shifted load. With 10/30 um and the 1/21 um level
shifter 129 mV remain, and the pair_saturation row reads 128 mV at ff and 213 mV at tt. The
300 um^2 keeps the input-referred mismatch dVT/(n-1) near 1 mV. Each side is drawn as two 5/30 um
halves in split n-wells, in ABBA order.

G2 to G4 have their inputs at the 0.40 V internal common mode and G1 at VDD/2, where g_mb per
ampere is lower. G1 is fed from PB_IN at 14/13 (1.077) times the trimmed current, and G1 and G3
agree within -0.19 to +0.09 dB over the corners.

Reference and trim
~~~~~~~~~~~~~~~~~~

The thesis trims its current off chip with a trimpot (section 4.5). Here ptat_ref is a PMOS beta
multiplier at 4:1 in current and 16:1 in size. The large device has its bulk at VDD, so the
resistor sees U_T ln 4 (36 mV) with no slope factor. The resistor is one rppd of w=0.5u l=219u
(about 2.9 MOhm), and IREF is 7.9 nA. Of the kit's poly resistors rppd has the smallest
temperature coefficient in its models (+170 ppm/K, against -2300 ppm/K for rhigh and
+3100 ppm/K for rsil), so the resistor adds little drift. I_B is proportional to U_T/R, so U_T
cancels in G and the drift is left to the resistor and to (n-1)/n. From 0 to 70 C, f\_-3dB at the 27 C code moves 0.87
to 2.91% over the corners (limit 10%, CI). The length of 219 um centres the trim range between the
passive crossings, where rppd spans 234 to 286 Ohm/sq.

At the crossings the transistors and the passives pull f\_-3dB in opposite directions, and the
current for 1 kHz spans 1.70. A linear trim with steps of at most 5.5% needs 19 always-on units
and reaches only 1.79 with 15 more, so the trim is multiplicative:

   I_B = IREF (19 + code[1:0])/20 (21 + 10 TRIM3)/(17 - 3 TRIM2) (13/11)

TRIM2 takes 3 of 17 units out of a PMOS diode and TRIM3 adds 10 to the 21 units at its output, so
the two factors multiply in one mirror. The largest step is 5.27% (CI). The picked codes run from
1 (ss_bcs) to 14 (ff_wcs), one short of two spare codes at each end.

Enable and off devices
~~~~~~~~~~~~~~~~~~~~~~

The thesis describes no enable. With EN low, PMOS clamps hold the three PB masters at VDD, and a
PMOS switch cuts every NMOS leg that hangs from a PMOS diode. No lv NMOS stands off in a bias path,
because one at V_GS = 0 leaks about 40 nA a square at ff and 70 C. Without clamps or switches, the
NMOS master sinks in trim_mirror leaked at V_GS = 0 and the IP drew 4.9 nA at tt and 70 nA at ff,
70 C and 1.32 V with EN low. Trim units are likewise PMOS, off with their gates at VDD, under a
cascode on PB_FIX that holds their drains 0.15 V below VDD. An off unit then leaks 0.70% of an on
unit at ff and 70 C.

The off devices are small because of thin-oxide gate tunnelling. A PMOS with VDD on its channel and
VSS on its gate tunnels into the gate pin. With the first clamps (0.5/5 and 0.3/5 um) and pull-ups
the two bias blocks drew 3.9 nA at ff, and at 0.15 um wide and 0.5 or 1 um long they draw 1.1 nA.
The series switches are 0.15/1 um because their gates at VSS tunnel out of PG and IREF while EN is
high, and at 0.5/2 um that moved I_B 1.9% over the supply at ff. For the same reason the trim
inverters swing down to about VDD - 0.76 V rather than to VSS.

Other changes forced by the kit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Narrow devices shift their threshold. Mirror devices of 0.15 to 0.25 um spread 0.7 to 1.9 times
  over the corners, so ratioed currents use 0.5 or 1 um wide devices at longer L. A single 2 um
  tail finger gave 27.8 nA instead of 30 nA, and the tail is now two 1 um fingers.
- lv NMOS have g_ds/I_D of 0.3 to 0.45 per volt at every length. The NMOS mirrors of the
  reference and trim are stacks of three devices a leg, which cut their supply sensitivity from
  0.2 to 0.3% to about 0.01%.
- The kit's extraction rules leave out the n-well junction, so the top cell adds the pair wells
  as fixed capacitors (89 fF an input at 0.40 V, 84 fF at 0.6 V).
