Charge pump net charge from skewed complements
==============================================

With up and dn pulsed together, as in lock, vctrl first fell by 0.46 mV a
cycle, a net charge of -6 fC against the 50 fC of each pulse, although the
static currents matched within 1 %. The testbench made each complement with a
second inverter, so dnb fell about 20 ps before dn rose. In that gap the sink
had no path, its drain node ran down, and it drew charge from out when dn
turned on. The same skew on the up side only disturbs the dummy node.

The testbench now drives each of the four inputs from its own source and
inverter, and the net charge fell to -0.6 fC a cycle. The PFD must give the
pump complements with no such gap, in particular dnb must not fall before dn
rises.

The PFD first met this rule on one edge only: its dn rising edge still came
3.5 ps (tt) and 9 ps (ss) after dnb fell, and its up falling edge 14.8 ps
after upb rose. Its drivers now make before they break on all four edges,
each by at least 7.5 ps at tt, ss and ff over the PFD bench's skews
(pfd-complement-gap, ``make bench B=pfd``, schematic).
