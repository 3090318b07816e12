bias_supply, attempt 3: two-stage multiplicative trim
====================================================

TRIM2 and TRIM3 act on the two sides of one mirror, which removes a fold. With the code held,
I_B moves 1.15% from 1.08 to 1.32 V at ff_wcs and 70 C (bias bench, schematic), against the 1%
limit, and 0.93% at ff. The reference moves 0.52% there, each remaining NMOS fold and the
master sink about 0.2%, and the consumer copy 0.18%.

The locked f3db_trimmed row over the same supply range holds at ff_wcs. The row stays printed
as unmet with 1.15%.
