Reference buffer edges at the slow corner
=========================================

The first reference buffer had a 1.5 um PMOS and 0.75 um NMOS input inverter
driving a 4 um and 2 um output inverter. Into the PFD and window detector
clock pins and 20 fF of wire, with a 200 ps edge from a 50 ohm source, its
output edges were 47 ps rise and 43 ps fall at tt but 68 ps and 63 ps at ss
(1.14 V, 105 C), above the 50 ps budget. The early runs also read about 6 ps
too slow at tt, because the transient step of one two-hundredth of a cycle
(33 ps) was coarser than the edge. The testbench now limits the step to 2 ps.

Both inverters were doubled (3 um and 1.5 um into 8 um and 4 um). The edges
are now 29 ps and 28 ps at tt, 40 ps and 39 ps at ss and 23 ps and 22 ps at
ff, for about 15 uW at 150 MHz.

A sine reference of full supply swing is still slower at the output, 74 ps
and 69 ps at tt and 90 ps and 85 ps at ss. Near the crossing the sine moves
at only 0.57 V/ns, and two inverters do not have the gain to square it to
50 ps. This case is open. A third stage, or a reference with CMOS edges,
would close it.
