Loop filter C2 over its budget with the varactor
================================================

The loop filter was first drawn with a 0.30 pF C2, on an estimate of what the
varactor would add. The VCO testbench then measured 0.23 pF on vctrl at
0.6 V (0.29 pF at 0.3 V, 0.18 pF at 0.9 V) while oscillating, and the pump
testbench 78 fF on its output. With the hold switch (7 fF) and the wire
estimate (10 fF) the total came to 0.63 pF against the 0.54 pF of the loop
budget, which would have lowered C1/C2 from 24 to 20 and moved the pole
towards the crossover. The drawn C2 is now 0.21 pF (11.8 um square), which
brings the total to 0.54 pF at the settled point.
