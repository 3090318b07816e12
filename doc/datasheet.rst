asclowpass datasheet
====================

asclowpass is a 1 kHz second-order Gm-C low-pass filter on IHP SG13G2 (sg13_lv devices). It
sits ahead of a slow ADC in the vibration and strain channels of a condition-monitoring chip,
runs from 1.08 to 1.32 V on 0.44 uA, and drives a 2 pF sampling load on each output. Its four
transconductors are the bulk-driven modified symmetrical OTA with composite transistors in weak
inversion of E. D. C. Cotrim, "An ultra-low-voltage, ultra-low-power CMOS transconductance
amplifier for low-frequency Gm-C applications" (title translated from Portuguese, Federal
University of Itajuba, 2011), ported from a 0.35 um n-well process. A PTAT reference and a
4-bit trim set their current, so that f\_-3dB is trimmed once at 27 C and then moves at most
3.03% from 0 to 70 C.

The IP has no synthesised logic. The trim code is four static pins set at test, and EN is
decoded by transistors inside ptat_ref and trim_mirror, so there is no RTL, logic flow or logic
fault to build.

Changes since the recorded figures
---------------------------------

The tables below were recorded on the commit that added the model (sign-off run inside .ci/run,
OTA extracted) and have not been renewed yet. The design has changed since in four ways, each
measured with single-bench runs (``signoff sim``, OTA extracted):

- EN and TRIM are decoded on sg13_hv devices, so the input pins draw no gate current (at most
  1.1e-7 nA with EN high, current bench, every corner). The supply current now counts every pin:
  0.454 uA at tt, code 8.
- The CMFB tails run from PB_OTA. X and Y sit 2.3 to 9.9 mV below VCM at every corner, and the
  least pair V_SD inside the IP is 129.1 mV at ff_wcs (internal bench).
- The OTA's output sources are quieter (steered part 0.15/80 um, fixed part 2.8/54 um) and the OTA
  is redrawn with every matched group about a common centre. Output noise is 165.6 to 197.5 uVrms
  over the five corners, so the stretch row of 200 uVrms is met. The integrating caps are 1.2%
  smaller to keep f_-3dB. Offset sigma, 30 samples at tt: 5.74 mV before the redraw and 7.10 mV
  after.
- Differential PSRR with four mismatch samples is 70.5 to 74.8 dB at tt and 62.0 to 73.9 dB at
  ff (the lesser of 50 Hz and 1 kHz, psrr bench), and the common-mode PSRR is 37.5 to 38.9 dB at
  tt.

Into a sampling ADC (8 kS/s, 62.5 us of tracking through a transmission gate onto 2 pF), the
held differential sample lies within 0.009 to 0.063 mV of the fixed-load output when the hold
capacitor keeps its last sample. With the hold capacitor reset to VSS before each track phase it
is 1.5 to 24.7 mV off, so only the first condition is supported (sampling bench, five corners).

Block diagram
-------------

::

               TRIM[3:0]          EN
                  |                |
            +-----v-------+   +----v-----+
            | trim_mirror |<--| ptat_ref |   IREF: PTAT current
            +--+-----+--+-+   +----------+
         PB_IN |     |  | PB_FIX (CMFBs, buffer)
               | PB_OTA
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
   * - ptat_ref
     - ip/ptat_ref.spice
     - PMOS beta multiplier on rppd (about 2.9 MOhm), start-up, enable switches and clamp
   * - trim_mirror
     - ip/trim_mirror.spice
     - fine stage (19 + code[1:0] units), coarse stage (TRIM2 in the diode, TRIM3 at the
       output), masters PB_OTA, PB_IN and PB_FIX with EN clamps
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
     - CMOS level. High runs the filter. Low stops the reference, clamps the bias masters to VDD
       and leaves only leakage.
   * - TRIM3 to TRIM0
     - input
     - static CMOS levels, trim code 0 to 15, I_B = IREF (19 + code[1:0])/20 (21 + 10 TRIM3)/(17 - 3
       TRIM2) (13/11)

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
     - sg13_lv tt, ss and ff, with the passives at their typical corner, and the two crossings
       below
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
     - 2 pF from each output to VSS, held fixed. The ADC's switched sampling (charge kick-back,
       track and hold) was not simulated.
   * - trim code
     - picked at 27 C and 1.2 V (below), then held over supply and temperature

The corners of the three locked rows are tt (1.2 V, 27 C), ss (1.08 V, 0 C) and ff (1.32 V,
70 C). Every row also runs at the two crossings.

Trim procedure
--------------

At test the code is searched at 27 C and 1.2 V with an AC sweep: codes 0 and 15 first, then a
binary search between them, and the code whose f\_-3dB lies nearest 1 kHz is kept on the TRIM
pins. The benches do exactly this in benches/pick_code.ctl before each measurement, so every
figure below is at the code that the search picked at its own corner (7 at tt, 11 at ss, 4 at ff,
1 at ss_bcs and 14 at ff_wcs). The steps between codes are at most 5.27%, so the trimmed f\_-3dB
lands within 2.7% of 1 kHz before temperature and supply move it. f\_-3dB against code at every
corner is in doc/sweeps.md.

.. image:: f3db_code.png

Sources of the figures
----------------------

The figures come from three kinds of run, named in each table:

- **CI**: ``signoff run signoff/asclowpass.toml``, whole, inside ``.ci/run`` on a clean clone of
  the commit that carries this datasheet. Every filter bench runs the whole IP with the four
  OTAs replaced by the extracted layout (parasitics "c") and the other four blocks as
  transistor-level schematics, on ngspice 45 with the SG13G2 models from PDK_ROOT.
- **sweeps**: ``make sweeps`` (tools/sweeps.py), nominal transistor runs of the same netlist over
  every code and over temperature. doc/sweeps.md holds its tables.
- **model**: asclowpass/model.py, built at each corner from the block runs of the model bench.
  Its long records come from ``make long-records`` (tools/long_records.py), whose tables are in
  doc/long_records.md.

Electrical characteristics
--------------------------

Rows of the specification, at the code that each corner's search picked. Min and max are over
tt, ss, ff, ss_bcs and ff_wcs, and typ is tt. Source: CI, extracted OTA in the schematic filter.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 26

   * - row
     - limit
     - min
     - typ
     - max
     - notes
   * - f3db_trimmed: f\_-3dB at 27 C, worst of 1.08, 1.2 and 1.32 V
     - 950 to 1050 Hz
     - 976.3 Hz
     - 979.7 Hz
     - 1017.3 Hz
     - min at ff, max at ss
   * - f3db_drift: 0 to 70 C at the 27 C code
     - at most 10%
     - 0.60%
     - 2.37%
     - 3.03%
     - max at ss
   * - thd: 60 mVpp at 250 Hz
     - at most 1%
     - 0.034%
     - 0.051%
     - 0.080%
     - max at ss_bcs
   * - thd_100mvpp (stretch): 100 mVpp at 250 Hz
     - at most 1%
     - 0.094%
     - 0.143%
     - 0.225%
     - max at ss_bcs
   * - noise: output, 1 Hz to 1 kHz, from .noise
     - at most 300 uVrms
     - 170.8 uVrms
     - 186.3 uVrms
     - 208.7 uVrms
     - max at ff
   * - noise_200uv (stretch)
     - at most 200 uVrms
     - 170.8 uVrms
     - 186.3 uVrms
     - 208.7 uVrms
     - missed at ff; the stretch row gates nothing
   * - offset: untrimmed output offset sigma, 30 fixed-seed samples
     - at most 20 mV
     -
     - 7.80 mV
     -
     - tt only
   * - supply_current: 1.2 V, 27 C
     - at most 0.6 uA
     -
     - 0.442 uA
     -
     - tt only; 0.388 to 0.539 uA over the corners (enable bench, EN high)
   * - startup: 1 ms ramp to 1% settling
     - at most 20 ms
     - 2.20 ms
     - 2.35 ms
     - 2.54 ms
     - max at ss and ss_bcs
   * - function: gain of a 100 Hz tone
     - -1 to +1 dB
     - -0.14 dB
     - -0.09 dB
     - +0.12 dB
     - function_tt is the same figure at tt alone
   * - stopband: 10 kHz against 100 Hz
     - at least 30 dB
     - 42.5 dB
     - 42.9 dB
     - 43.4 dB
     -
   * - cmfb_stability: phase margin of the worse CM loop
     - at least 45 deg
     - 67.0 deg
     - 70.0 deg
     - 73.0 deg
     - min at ff
   * - model_agreement: model f\_-3dB against transistors
     - at most 5%
     - 0.04%
     - 0.14%
     - 0.14%
     - model against CI's transistors at the same code

The project's own rows keep the cases of the design review (doc/design_review.rst) and bound
the model. Source: CI, extracted OTA in the schematic filter.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - row
     - limit
     - min
     - typ
     - max
     - notes
   * - pair_saturation: V_S - V_D of the pair
     - at least 118 mV
     - 128 mV
     - 213 mV
     - 283 mV
     - min at ff and ff_wcs
   * - g1_g3_match: G1 against G3
     - within 0.3 dB
     - -0.19 dB
     - -0.12 dB
     - +0.09 dB
     -
   * - trim_unit_leak: an off trim unit against an on unit
     - at most 1%
     - 0.004%
     - 0.03%
     - 0.88%
     - max at ff_wcs
   * - trim_step: largest step between codes
     - at most 5.5%
     - 5.07%
     - 5.25%
     - 5.27%
     -
   * - trim_monotonic: I_B rises with every code
     - 1
     - 1
     - 1
     - 1
     -
   * - trim_code_range: picked code
     - 2 to 13
     - 1
     - 7
     - 14
     - open at ss_bcs and ff_wcs (below)
   * - bias_supply: I_B from 1.08 to 1.32 V, code held
     - at most 1%
     - 0.23%
     - 0.23%
     - 1.15%
     - open at ff_wcs (below)
   * - buffer_headroom: across the buffer's source
     - at least 150 mV
     - 314 mV
     - 506 mV
     - 720 mV
     -
   * - enable_off_current: EN low, whole IP
     - at most 10 nA
     - 0.19 nA
     - 0.73 nA
     - 7.64 nA
     - max at ff
   * - enable_resettle: EN high again, to 1%
     - at most 5 ms
     - 1.13 ms
     - 1.26 ms
     - 1.43 ms
     -
   * - enable_restart_current: supply current after restart
     - within 2%
     - 0.004%
     - 0.017%
     - 0.028%
     -
   * - output_cm_corners: output common mode, inputs at rest
     - 0.5 to 0.85 V
     - 0.555 V
     - 0.665 V
     - 0.748 V
     - min at ff_wcs, max at ss_bcs
   * - cm_step: overshoot after a 20 mV VCM step
     - at most 10%
     -
     - 1.26%
     -
     - tt only
   * - startup_ramps: 10 us and 10 ms ramps
     - at most 20 ms
     - 1.25 ms
     -
     - 11.55 ms
     - ss and ff, from the start of the ramp
   * - startup_enable_timing: EN at 5 ms and 11 ms of a 10 ms ramp
     - at most 20 ms
     - 9.81 ms
     -
     - 12.54 ms
     - ss and ff, from the start of the ramp
   * - model_noise_agreement: model noise against transistors
     - at most 5%
     - 0.10%
     - 0.21%
     - 0.31%
     - the model's noise is an estimate from the blocks' .noise densities
   * - model_thd_agreement: model THD at 60 mVpp against transistors
     - at most 25%
     - 5.1%
     - 5.1%
     - 18.2%
     - no mismatch; max at ss_bcs
   * - model_pass_gain: the model's pass-band gain
     - -0.5 to +0.5 dB
     - -0.29 dB
     - -0.18 dB
     - +0.07 dB
     - min at ff_wcs

Two of the project's rows are open in signoff/pending, each after three recorded attempts
(doc/design_notes.rst, Enable and trim rework). trim_code_range asks for two spare codes at
each end, and the picked codes run from 1 (ss_bcs) to 14 (ff_wcs). Both crossings still keep
about 10% of f\_-3dB between the end code and the edge of the 950 to 1050 Hz window (951.6 Hz at
code 0 at ss_bcs, 1049.9 Hz at code 15 at ff_wcs, 27 C and 1.2 V, sweeps). bias_supply reads
1.15% at ff_wcs, while f3db_trimmed holds over the same supply range there.

Mismatch
~~~~~~~~

Fixed-seed samples from CI, each at the code that its own search picked.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 16 36

   * - row
     - corner
     - samples
     - limit
     - spread (min to max, sigma)
   * - f3db_trimmed_mismatch
     - ss
     - 12
     - 950 to 1050 Hz
     - 979.6 to 1012.8 Hz, 11.7 Hz (codes 10 to 12)
   * - f3db_trimmed_mismatch
     - ff
     - 12
     - 950 to 1050 Hz
     - 980.0 to 1025.0 Hz, 16.9 Hz (codes 4 to 5)
   * - f3db_trimmed_mismatch
     - ss_bcs
     - 12
     - 950 to 1050 Hz
     - 979.2 to 1024.9 Hz, 17.2 Hz (codes 0 to 2)
   * - f3db_trimmed_mismatch
     - ff_wcs
     - 12
     - 950 to 1050 Hz
     - 981.2 to 1018.7 Hz, 15.0 Hz (codes 13 to 15)
   * - thd_mismatch (60 mVpp)
     - tt
     - 10
     - at most 1%
     - 0.073 to 0.121%, 0.017%
   * - output_cm
     - ss
     - 10
     - 0.5 to 0.85 V
     - 0.710 to 0.723 V, 5.2 mV
   * - buffer_headroom_mismatch
     - ss
     - 10
     - at least 150 mV
     - 319.1 to 322.0 mV, 0.9 mV
   * - cmfb_stability_mismatch
     - ff
     - 10
     - at least 45 deg
     - 66.4 to 67.7 deg, 0.4 deg
   * - cmfb_stability_mismatch
     - ff_wcs
     - 10
     - at least 45 deg
     - 70.7 to 73.8 deg, 1.0 deg
   * - startup_mismatch
     - ss
     - 10
     - at most 20 ms
     - 2.50 to 2.63 ms, 0.04 ms
   * - offset
     - tt
     - 30
     - sigma at most 20 mV
     - 7.80 mV sigma

Supply current and enable
~~~~~~~~~~~~~~~~~~~~~~~~~

The enable bench starts the IP at its picked code, holds EN low for 5 ms once the output has
settled, and averages the supply current over the last 2 ms of that window. Source: CI, a
transient, because an operating point with EN low converges only through ngspice's transient
fallback.

.. list-table::
   :header-rows: 1

   * - supply current
     - tt
     - ss
     - ff
     - ss_bcs
     - ff_wcs
   * - EN high
     - 441.7 nA
     - 425.5 nA
     - 483.6 nA
     - 388.4 nA
     - 538.5 nA
   * - EN low
     - 0.73 nA
     - 0.20 nA
     - 7.64 nA
     - 0.19 nA
     - 7.53 nA

After EN rises again the output settles to 1% within 1.43 ms, and the supply current returns
within 0.03% of its value before EN fell.

Output common mode
~~~~~~~~~~~~~~~~~~

With the inputs at rest the output common mode is 0.665 V at tt, and 0.555 V (ff_wcs) to
0.748 V (ss_bcs) over the corners (CI, row output_cm_corners). Ten mismatch samples at ss spread
it from 0.710 to 0.723 V. The buffer keeps at least 314 mV across its current source
(buffer_headroom), so a 100 mVpp differential output swings with room to spare at 1.08 V.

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

The cell's own rows, from ``signoff run signoff/ota.toml`` (SIGNOFF PASS, extracted layout,
parasitics "c", commit 25efb2d):

.. list-table::
   :header-rows: 1
   :widths: 40 20 14 13 13

   * - row
     - limit
     - tt
     - ss
     - ff
   * - g_ota: differential transconductance at code 7
     - 31.5 to 39.3 nS
     - 35.63
     - 33.31
     - 37.18
   * - coupling_asymmetry: worst difference of a pair's coupling to a third net
     - at most 0.5 fF
     - 0.406
     - 0.406
     - 0.406
   * - centroid_distance: matched groups
     - at most 0.1 um
     - 0.000
     - 0.000
     - 0.000
   * - tie_distance: N+ to substrate tie (LU.b)
     - at most 20 um
     - 9.101
     - 9.101
     - 9.101
   * - wide_spacing: spaces beside wide lines
     - 0
     - 0
     - 0
     - 0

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
(0.06 fF). The g_ota crossings, 41.28 nS at ss_bcs and 30.08 nS at ff_wcs (``make crossings``,
listed in signoff/pending), were measured on an earlier drawing and have not been rerun.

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
60 mVpp transient at that code, and prints the model's figures beside the transistors'. From CI:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ss_bcs
     - ff_wcs
   * - f\_-3dB, transistors / model (Hz)
     - 981.1 / 979.7
     - 993.3 / 992.1
     - 978.8 / 978.4
     - 980.5 / 979.2
     - 995.2 / 994.5
   * - noise, transistors / model (uVrms)
     - 186.3 / 185.9
     - 170.8 / 170.6
     - 208.7 / 208.1
     - 189.2 / 189.0
     - 188.3 / 187.8
   * - THD at 60 mVpp, transistors / model (%)
     - 0.051 / 0.048
     - 0.050 / 0.057
     - 0.048 / 0.041
     - 0.080 / 0.065
     - 0.034 / 0.037
   * - G1, G3 (nS)
     - 35.0, 35.6
     - 39.5, 39.5
     - 31.4, 32.1
     - 32.4, 32.0
     - 38.5, 39.6
   * - n_b of G3
     - 8.49
     - 8.64
     - 8.12
     - 8.34
     - 8.27
   * - OTA offset sigma (mV)
     - 5.22
     - 5.28
     - 5.13
     - 5.43
     - 5.05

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
in doc/long_records.md, generated by the same command. It took 520 s on this machine.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - record
     - result
   * - THD with mismatch, 1000 draws at tt, 250 Hz (model)
     - 60 mVpp: median 0.055%, worst 0.124%, none above 1%. 100 mVpp: median 0.142%, worst
       0.234%, none above 1%. Ten transistor samples of the thd bench give 0.073 to 0.121% and
       0.165 to 0.231%.
   * - long output spectrum, 8 s with a 60 mVpp tone at tt (model)
     - the noise floor of the record integrates to 186.6 uVrms from 1 Hz to 1 kHz, against
       185.9 uVrms from the model's .noise densities and 186.3 uVrms from the transistors' .noise
   * - dynamic range, 1% THD against the output noise (model)
     - 52.9 dB (ss_bcs) to 55.0 dB (ff_wcs), 54.1 dB at tt, where 1% THD is reached at 270.6 mVpp
       at the input. The thd bench at that amplitude gives 1.118% on transistors at tt.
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
cancels in G and the drift is left to the resistor and to (n-1)/n. From 0 to 70 C, f\_-3dB at the 27 C code moves 0.60
to 3.03% over the corners (limit 10%). The length of 219 um centres the trim range between the
passive crossings, where rppd spans 234 to 286 Ohm/sq.

At the crossings the transistors and the passives pull f\_-3dB in opposite directions, and the
current for 1 kHz spans 1.70. A linear trim with steps of at most 5.5% needs 19 always-on units
and reaches only 1.79 with 15 more, so the trim is multiplicative:

   I_B = IREF (19 + code[1:0])/20 (21 + 10 TRIM3)/(17 - 3 TRIM2) (13/11)

TRIM2 takes 3 of 17 units out of a PMOS diode and TRIM3 adds 10 to the 21 units at its output, so
the two factors multiply in one mirror. The largest step is 5.27%. The picked codes run from 1
(ss_bcs) to 14 (ff_wcs), one short of two spare codes at each end.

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
