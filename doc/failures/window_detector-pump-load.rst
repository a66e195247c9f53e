Window detector threshold on the pump load at ss
================================================

With the make-before-break PFD and the charge pump as load, the threshold
was 0.503 ns (ref leading) and 0.526 ns (div leading) at tt, 0.578 ns and
0.636 ns at ss and 0.419 ns and 0.445 ns at ff. The div-leading threshold at
ss was above 0.6 ns, and a cycle with div leading by 0.55 ns was not
flagged. The rppd and cap_cmim stage moves with the passives of the corner,
so the six-cell chain cancelled only part of its spread. The two directions
also differ by 23 to 58 ps, because the PFD's up output is the dummy switch
gate, whose pulse is shorter than dn by the make-before-break overlap.

The cap_cmim was replaced by the gate of an NMOS capacitor, whose
capacitance and threshold move against the rppd. The chain length then had
to be found again, and the attempts were run on a shortened staircase
(0.40 to 0.66 ns in 20 ps steps):

=================================  =================  =================  ===============
Capacitor and chain                tt (ref, div)      ss (ref, div)      ff (ref, div)
=================================  =================  =================  ===============
4 um NMOS, 2 or 3 cells            above 0.66 ns      not run            not run
2.5 um NMOS, 2 cells               0.563, 0.586       0.658, 0.736       not run
3 um NMOS, 3 cells                 0.484, 0.525       0.538, 0.595       0.459, 0.484
3.8 um NMOS, 4 cells               0.464, 0.485       0.45, below 0.40   0.459, 0.484
3.4 um NMOS, 3 cells and one sd1   0.444, 0.485       0.45, below 0.40   0.439, 0.464
=================================  =================  =================  ===============

Each cell is sg13g2_dlygate4sd2_1 and the rppd is 17 kOhm throughout. The
ss figures of 0.45 ns are the input skew at which the flag first rose, since
the staircase had no unflagged step in the other direction to pair with. A
fourth cell over-cancels at ss, where the div-leading threshold then falls
below 0.4 ns. The detector now has a 2.8 um by 1 um NMOS gate and three
cells.
