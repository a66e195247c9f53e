Divider outputs loaded unequally by their links
===============================================

The first drawn divider ran the four latch-to-latch links (ip and in to the
slave's track gates, qp and qn to the master's) as bare Metal4 rows stacked
at a 0.8 um pitch. The extracted wiring capacitance was 8.5 fF on ip, 7.8 fF
on in, 7.6 fF on qp and 8.9 fF on qn, because each row coupled up to 2 fF to
its neighbours and the outer rows had one neighbour less.

With vss shields between the rows and trimmed stubs on the I links, the four
totals agreed within 0.25 fF, yet the phases bench (tt, bottom of the range,
extracted divider with schematic buffers and taps) still read 0.23 degrees of
quadrature error against 0.06 for the schematic. Dropping the coupling
capacitors between I and Q outputs from that netlist brought it back to
0.07 degrees. Each track riser ran 1 um beside the other latch's links as they
dropped to the track gates, and the sums C(ip,qn) + C(in,qp) and
C(ip,qp) + C(in,qn) differed by 0.29 fF. A coupling between the quadrature
outputs disturbs each pair while the other switches, and with the divider's
inversion in the loop that disturbance moves Q against I.

Every riser now has vss shields on Metal3 at 0.47 um on both sides. The
hold riser's shields are shorter (from 9.35 um up) so that ip carries the
same load as in, because unequal true and complement loads also shifted the
phase steps by up to 0.25 degrees. The I link stubs were trimmed again
(0.8 um on ip, 0.75 um on in). Extracted wiring capacitance is now 13.52 fF
on ip, 13.49 fF on in, 13.50 fF on qp and 13.47 fF on qn, and the same
bench run reads 0.04 degrees.
