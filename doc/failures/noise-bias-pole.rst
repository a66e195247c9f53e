Bias filter noise taken as flat
===============================

The first noise budget took the VCO tail gate's noise as white plus flicker
at every offset, from a .noise of vco_bias read at 1 kHz and 100 kHz. The
same run also reads the gate at 10 MHz, where the 3.7 kOhm and 21.6 pF
filter has already cut the noise, but the data class that carried the bias
noise had no field for the pole. The bias source was therefore overstated
above 1.2 MHz, just where the loop stops suppressing VCO noise, and came to
33 % of the jitter variance (0.524 ps in all at tt). The data class now
carries the pole measured in the same run (1.17 MHz at tt), and the budget
rolls the gate's noise off above it. The bias share fell to 7.3 % and the
jitter to 0.445 ps (noise bench, signoff sim at tt). A budget test checks
that a doubled pole shows as four times the density far above it.
