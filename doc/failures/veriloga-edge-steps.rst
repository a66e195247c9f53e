Divided edges moved by long time steps
======================================

With a maximum step of 10 ps a 90-cycle settling run of the transistor PFD,
pump and filter around the Verilog-A VCO took 4.5 minutes. A 200 ps maximum
took 1.1 minutes but moved the phase error by up to 60 ps, because a step
that spanned the 50 ps rise of div_out placed the edge where the straight
line between two points crossed vdd/2, and the PFD saw the same coarse edge.

The model now bounds the step to an eighth of the rise time within three
rise times of each rising edge, and otherwise to land just before the next
window. With a 50 ps maximum the run takes about 2 minutes and stays within
8.1 ps of the 10 ps run over all 90 cycles (mean error over the last 16
cycles 12.0 against 8.7 ps). The difference wanders slowly from cycle to
cycle, as the relative tolerance on vctrl would make it (1e-3 of 0.6 V is
about 0.2 ps of phase a cycle at 200 MHz/V); that tolerance was left at its
default because the transistor blocks set the run time.
