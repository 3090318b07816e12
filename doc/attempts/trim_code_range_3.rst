trim_code_range, attempt 3: two-stage multiplicative trim
========================================================

TRIM2 takes 3 of 17 units out of the diode and TRIM3 adds 10 units to the 21 at the output of
one mirror, so both factors act in one stage and one NMOS fold follows the fine stage. The
largest step is 5.27% at every corner, and the reference resistor (l=219u) centres the range
between the two crossings.

The trim bench (schematic bias, OTA extracted) picks code 1 at ss_bcs and code 14 at ff_wcs.
f\_-3dB at code 0 spans 965 Hz (ss_bcs) to 536 Hz (ff_wcs), a ratio of 1.80, while codes 0 to 15
span 1.92 in f\_-3dB. Two spare codes at each end would need about 2.16 with steps of at most
5.5%, which four bits give only with every step at the limit. The row stays printed as unmet
with codes 1 and 14, and both crossings keep about 10% of f\_-3dB between the end code and the
edge of the 950 to 1050 Hz window.
