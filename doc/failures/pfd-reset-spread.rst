PFD minimum pulse spread over the corners
=========================================

On the charge pump load the narrower pulse at zero skew was 202 ps at tt,
262 to 284 ps at ss and 142 to 155 ps at ff, outside 150 to 250 ps at both
corners. About 185 ps of the pulse was gate delay (C-element, delay driver,
sense inverter on a slow ramp) and only some 20 ps came from the rppd and
cap_cmim stage, so the pulse spread as gate delay does.

A larger rppd and cap_cmim stage does not help on its own. Measured with its
driver and sense inverter, such a stage gave 1.31 times its typical delay at
ss and 0.77 times at ff, because the rppd and the MIM capacitance both move
with the passives of the corner. Inside the PFD, the time from the delay
driver to the half crossing of an rppd into the gate of an NMOS capacitor
moved only to 1.08 and 0.93 times, since the MOS capacitance and threshold
move against the rppd.

The blanking delay is now an inv_2 into a 5.5 kOhm rppd and a 2 um by 1 um
NMOS gate, sensed by an inv_2, and the C-element is twice as wide. Two
inverters delay Q_N into the gating only, which cancels most of the gate
delay left in the pulse. The narrower pulse at zero skew is now 207 ps at tt,
185 ps at ss and 195 ps at ff (``make bench B=pfd``, schematic). The set
delay adds 69 ps to the delay from ref to up at tt (489 ps).
