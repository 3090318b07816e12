bias_supply, attempt 2: three-stage multiplicative trim
======================================================

The three-stage trim joined its stages by three NMOS folds. With the code held, I_B moved 1.35%
from 1.08 to 1.32 V at ff_wcs and 70 C (bias bench, schematic), against the 1% limit.

Each fold's output conductance adds about 0.2% over the supply when hot, on top of about 0.5%
from the reference. Narrow, long bottom devices (0.15/120 um) keep each fold's V_DS above 4 U_T
at ff and 70 C, but the folds' count sets the figure.
