Changes to the plan
===================

The first cut met every row of the specification at tt, ss and ff on the schematic, but three
runs on the whole IP showed where the plan (asclowpass architecture) itself falls short: the
enable does not stop the filter, the trim runs out of code at the passive crossings, and the
filter benches are judged at the wrong code away from typical. The changes below replace the
parts of the plan named in each heading. Everything else in the plan stands.

Enable (replaces "EN low stops it at zero current" in Blocks and ports)
----------------------------------------------------------------------

With EN low the reference stops, but the NMOS master sinks of trim_mirror leak at V_GS = 0, so
PB_OTA, PB_IN and PB_FIX sit at 1.09 to 1.10 V with 2.3 to 2.5 nA in each master. Every OTA
tail, output source and buffer source mirrors that current, and the whole IP draws 4.9 nA at tt,
2.2 nA at ss and 70 nA at ff (70 C, 1.32 V), about 13% of its enabled current.

trim_mirror gets an EN port (ports: VDD VSS EN IREF TRIM0 TRIM1 TRIM2 TRIM3 PB_OTA PB_IN PB_FIX).
While EN is low, a PMOS clamp on each of PB_OTA, PB_IN and PB_FIX holds the node at VDD, so every
PMOS that mirrors a master is off with V_SG = 0. The clamps are long (pA of leakage into the
masters when EN is high). The NMOS sinks may still leak into the clamped nodes, which costs only
their own leakage. With EN low only device leakage remains.

The clamps alone would leave each NMOS sink leaking from VDD (about 7 nA in all at ff, 70 C,
1.32 V, and more once the drains rise to VDD). A long PMOS switch, off while EN is low, is
placed in series in each master leg between the PB diode and its NMOS sink, and the same is done
wherever ptat_ref or a trim stage leaves an lv NMOS off in a path from VDD. The start-up of
ptat_ref is gated by EN, so that it injects nothing while EN is low and starts the core when EN
rises at a steady supply or partway up a slow ramp.

New whole-IP bench ``enable`` (transient, at every corner, at the picked code): start-up, EN low
for 5 ms after the output has settled, the supply current averaged over the last 2 ms of the low
window, then EN high again and the time for the differential output to settle within 1%. The
input carries 50 mV of DC, so the 1% band (0.5 mV) is fixed by the signal and not by the
offset. Three rows of our own: EN-low current at most 10 nA, re-settling at most 5 ms (20 ms
before the review), and the supply current at the end within 2% of its value before EN fell.

Trim (replaces the Trim paragraph of Budgets)
---------------------------------------------

The code is picked at 27 C and 1.2 V and then held. At the passive crossings the transistors and
the passives pull f_-3dB in opposite directions, so the ends of the trim are not ss and ff:

================  ==================================  ===================================
crossing          f_-3dB at code 0 / code 15 (landed)  picked code (landed)
================  ==================================  ===================================
ss, bcs passives  880 Hz / 1691 Hz                     2 (1 to 4 with 8 mismatch samples)
ff, wcs passives  540 Hz / 1052 Hz                     13 (12 to 15 with mismatch)
================  ==================================  ===================================

rppd spans 234 to 286 Ohm/sq and cap_cmim 0.9 to 1.1 times typical between bcs and wcs, so RC
alone spans 1.49. With the transistors the current that puts f_-3dB at 1 kHz spans 1.70 between
the two crossings. The landed trim (I_B = I_u (14 + code)) has a range of 2.07, but its first
step is 7.1%, and the mismatch spread (codes 12 to 15 at one crossing) uses the rest.

New requirements on the trim:

- Every step between adjacent codes is at most 5.5% of I_B, and I_B rises with the code.
- At tt, ss, ff and both passive crossings, the code picked at 27 C leaves at least two codes to
  spare at each end (2 to 13).
- With 10 to 20 fixed-seed mismatch samples at ss, ff and both crossings, every sample finds a
  code with f_-3dB within 950 to 1050 Hz.

A linear trim cannot do both: with steps of at most 5.5% the first step needs 19 always-on units,
and 15 more units give a range of only 1.79. The trim becomes multiplicative. The two low bits
are fine units on top of 19 always-on units (19 to 22 units, steps 5.3% to 4.5%). TRIM2
multiplies the trimmed current by about 1.215 and TRIM3 by about 1.215^2 = 1.48, each by
switching PMOS units of a mirror (a diode or an output) on or off with their gates, never an
NMOS. The range is then about 1.215^3 x 22/19 = 2.08, the steps between the four segments are
about 5%, and codes 1.5 to 13.5 span 1.79 against the 1.70 needed. PB_FIX stays untrimmed.

The fine units and the two coarse bits act in two PMOS mirror stages, both ahead of the split
into PB_OTA and PB_IN. Two factors taken from one diode would add rather than multiply, and a
factor on PB_OTA alone would move G1 against G3. TRIM2 takes units out of the coarse stage's
diode and TRIM3 adds units at its output, so the two factors multiply in one mirror. A first
build with three stages was also tried, and its extra NMOS fold squeezed the steps and moved I_B
with the supply when hot (doc/design_notes.rst). F3 is F2 squared (for example 17/14 and 31/21), so that
the step at each segment boundary is 4.9 to 5.0% and not only just under 5.5%. The range is
centred with the reference resistor, so that the codes picked at ss_bcs and ff_wcs have about the
same margin to their ends.

The mismatch spread is cut at its source. The PTAT pair's small device (0.5/10 um, about 1 mV
of threshold sigma against its 36 mV) and the 0.25/40 um NMOS mirror leg move I_B by several
per cent, so both grow until the sigma of I_B from the reference is about 1%.

Corners (replaces the corner table of Corners and runs)
-------------------------------------------------------

signoff/asclowpass.toml adds two corners to the three locked ones, so that every row holds at
the ends of the trim as well:

======  =======  ================  =====  ======
corner  process  res, cap, hbt     VDD    temp
======  =======  ================  =====  ======
ss_bcs  ss       bcs               1.08   0 C
ff_wcs  ff       wcs               1.32   70 C
======  =======  ================  =====  ======

Code in every filter bench (replaces "mid code" in the bench table)
-------------------------------------------------------------------

A product runs at the code its trim picked, so every whole-filter bench (lowpass, thd, noise,
offset, startup, cmfb, enable) first picks its own code as the trim bench does (AC search over
the 16 codes at 27 C and 1.2 V, at the corner's process and passives, and with the run's own
mismatch sample), then runs at the corner's supply and temperature and prints the code it used.
Benches share no results, so the search is one include of .control lines that each bench
sources. f_-3dB rises with the code, so the search runs codes 0 and 15 and then halves the
interval four times, six AC runs in all, which keeps the mismatch rows within the CI time. current stays at tt, where the search picks its code as well.

Mismatch, crossings and start-up ramps (added to Corners and runs)
------------------------------------------------------------------

Rows of our own with 10 to 20 fixed-seed samples: the trimmed f_-3dB at ss, ff and both passive
crossings, THD at 60 mVpp at tt, the output common mode and the buffer headroom at ss, the
common-mode phase margin at ff and ff_wcs, and start-up at ss. The startup bench also runs
10 us and 10 ms supply ramps at ss and ff, and the 10 ms ramp with EN rising at 5 ms (about half
the supply) and at 11 ms. Outside CI, ``make crossings`` runs the block benches and lowpass,
trim, noise and startup at slow and cold with 1.32 V, and at fast and hot with 1.08 V.

Pins, bias tracking and the sampling load (added to Beyond the specification)
-----------------------------------------------------------------------------

The supply current of the IP is now the sum of the currents into VDD, EN and TRIM0 to TRIM3. The
lv NMOS pull-downs of the EN inverters tunnelled 39 nA into EN at tt and 220 nA at ff, so the
earlier 0.44 uA at tt was really about 0.48 uA. Every gate on EN and the TRIM pins is now a
0.3/2 um sg13_hv device, and the series enable switches of ptat_ref and trim_mirror are hv with
their wells on their sources. Each input pin then draws well under 1 nA with EN high and low, and
the whole IP draws 0.454 uA at tt with every pin counted (current bench, code 8).

The CMFB tails take their bias from PB_OTA instead of PB_FIX, so that the steered share of the
OTAs' output current follows the trim code, and X and Y stay within 10 mV of VCM at every corner.
The pair's V_SD, G1/G3 and the integrator common mode are measured inside the whole IP at the
picked code (bench internal).

The output into a sampling ADC is judged by the bench sampling at every corner. The buffer as
built meets the case where the hold capacitor keeps its last sample, but not the case where it is
reset to VSS. The boost buffer that was tried is described in the design notes.
