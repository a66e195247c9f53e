Divider held at its symmetric state
===================================

The first transient of the CML divider, with 520 Ohm rppd loads and 4 um hold
pairs, settled with ip equal to in and qp equal to qn, a 93 mV ripple at the
clock frequency and no division, although the outputs had been set apart at
the start. The loop of the two latches had a gain below one in the hold
phase, so any difference between the outputs decayed instead of
regenerating. The loads were raised to 800 Ohm and the hold pairs widened to
6 um. The divider then divided at once, with a single-ended swing of 0.5 V at
4.8 GHz and division up to 9.5 GHz at tt.
