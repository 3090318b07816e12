trim_code_range, attempt 1: linear trim
=======================================

The first trim was linear: TRIM0 to TRIM3 switched 1, 2, 4 and 8 units onto a fixed base in one
PMOS mirror, followed by one NMOS fold into the masters. The range was set wide enough that the
trim bench picked code 2 at ss_bcs and code 13 at ff_wcs, so this row was met.

It failed the trim_step row instead. A linear trim's relative step is largest at code 0, and
the first step read 7.1% against the 5.5% limit. Narrowing the range to bring the first step
under 5.5% takes the end codes back to 1 and 14. The step and the spare codes pull against each
other in a linear trim, so the trim was made multiplicative.
