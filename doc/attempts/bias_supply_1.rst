bias_supply, attempt 1: linear trim with one fold
=================================================

With the linear trim, one PMOS mirror and one NMOS fold into the masters, the trimmed I_B moved
0.88% from 1.08 to 1.32 V at ff_wcs and 70 C with the code held (bias bench, schematic), inside
the 1% limit.

That trim failed the trim_step row (a 7.1% first step against 5.5%), so it was replaced by a
multiplicative trim. The reference alone moves about 0.5% over the supply when hot, and each
NMOS fold and the master sink add about 0.2%, so any trim with more than one fold after the
reference spends the rest of the 1%.
