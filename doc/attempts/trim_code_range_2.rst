trim_code_range, attempt 2: three-stage multiplicative trim
==========================================================

The fine bits switched 1 and 2 units on top of 19 in a first PMOS stage, TRIM2 and TRIM3 each
scaled the current in a stage of its own, and three NMOS folds joined the stages. Every step is
then a fixed ratio, so the four bits give at most 1.055^15 = 2.23 with every step at the 5.5%
limit.

The trim bench (schematic bias, OTA extracted) picked code 1 at ss_bcs and code 15 at ff_wcs.
At ff_wcs and 70 C the folds' gains moved with current, so the fine steps shrank to 4.2% and
the step from code 7 to 8 grew to 5.9%, which used up the range that two spare codes need.
f\_-3dB also grows a little slower than I_B (1.92 against 2.07 from code 0 to 15), because
g_mb/I_D of the pair falls as its current rises.
