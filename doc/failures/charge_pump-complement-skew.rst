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
