PFD pulses lost on the charge pump load
=======================================

The PFD was first sized for 5 fF of switch gate on each output. The charge
pump uses 32 um switches, about 80 fF of gate on each of up, upb, dn and
dnb. With that load and 4 um by 8 um output drivers, the narrower pulse at
tt shrank to 35 ps at 1 ns of skew and vanished at zero skew, a dead zone,
because the gated node could no longer drive the larger first stage through
its series PMOS within the blanking time. Keeping the first stage small made
it worse (49 ps at zero skew), since the small stage then rose too slowly.

The gating NOR was doubled (4 um series PMOS) and the first stage kept at a
fan-out of four into the drivers. Without the delay cell on Q_N (see
pfd-pulse-collapse) a 2 kOhm rppd trims the narrower pulse to 195 to 211 ps
at tt over the skews tested.
