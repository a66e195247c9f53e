Start-up hidden by the initial condition
========================================

The first testbench set outp and outn 40 mV apart with .ic. Because the
operating point is solved with both nodes held, that difference drove 8.7 mA
through the 4.6 Ohm coil at the first time point, and the VCO showed full
swing after 0.34 ns. The kick was reduced to 1 mV, about 0.2 mA of coil
current and 13 mV of equivalent amplitude, so the start-up time printed by
the testbench now reflects the loop gain of the core (0.8 to 1.0 ns).
