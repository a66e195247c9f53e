Window detector lost the sample clock on narrow UP/DN overlaps
==============================================================

The compare register was clocked by the AND of UP and DN through three
sg13g2_dlygate4sd2_1 cells, so its clock was only as wide as the overlap of
the pair. The window bench drove the detector from the PFD at steady skews
only, where the overlap at ss is 153 ps or more, and it passed at every
corner. The loop bench's Verilog-A settling run at ss failed, as the note
loop-window-detector-ss records. A rerun before the fix
(``benches/loop.py --corner ss``, schematic, commit 85eefe8) stopped with
"the window detector did not flag cycles [0], each more than 0.65 ns off".

The kit's slow library gives sg13g2_dfrbp_1 a least clock-high width of
176 ps at 1.08 V and 125 C, more than the 150 ps overlap of that run. A
gate chain also drops any pulse shorter than about its own stage delay. In
the first cycles the and2 gate alone cut the 138 ps overlap at the
detector's inputs to 96 ps, and the delay cells passed nothing.

UP and DN together now pull a held node low through a 3 um NMOS stack. A
latch keeps the node low until the output of the first delay cell rearms
it, so the chain carries a pulse about one cell wide, and the compare
register's clock is 0.31 ns (ff) to 0.59 ns (ss) wide whatever the
overlap. The stack node is held high while DN is low, because charge shared
from it would otherwise pull the held node down when UP rises alone. The
faster last-edge path raised the threshold, so a dlygate4sd1 cell was added
to the chain and the rppd lengthened to about 21 kOhm. The steps are listed
below. The overlap figures come from probe runs at ss with driven pairs and
the thresholds (ref leading, div leading) from the window bench, both on
the schematic, except where noted.

=========================================  ====================  =====================================
Last-edge path                             Overlap at ss (ps)    Threshold tt, ss, ff (ns)
=========================================  ====================  =====================================
and2, three sd2 cells, 17 kOhm (before)    138 missed (b)        0.463/0.486, 0.498/0.556, 0.419/0.445
nand2 latch, three sd2 cells, 19 kOhm      111 missed            0.47/0.50, 0.49/0.55, 0.47/0.47 (a)
1.5 um stack, inv_1 sense                  88 caught, 73 missed  not run
3 um stack, high-threshold sense, 19 kOhm  70 caught, 57 missed  0.522/0.567, 0.577/0.638, 0.498/0.526
same, sd1 cell added, 21 kOhm (now)        70 caught, 57 missed  0.482/0.527, 0.497/0.558, 0.478/0.506
=========================================  ====================  =====================================

(a) From shorter staircases of 40 ps steps.
(b) In the loop bench's settling run, with the PFD.

The window bench now also drives a second detector from kit drivers with
pairs that overlap by 83 ps (ss) to 115 ps (ff) at its inputs, in a
sequence that follows the first cycles of the settling loop. It adds two
settling sequences from 3 ns on the PFD, and it fails when any cycle from
the second on is flagged below 0.4 ns of width difference or not flagged
above 0.65 ns (guard_flag_errors). The detector of commit 85eefe8 fails it
at ss with eight such cycles: a PFD cycle 6 ps off was flagged after a
stale first edge, and seven driven cycles of 0.72 to 3 ns were not
flagged.

With the fix the loop bench's settling run at ss flagged its first three
counted cycles (div 0.667, 0.592 and 0.488 ns ahead) and no later one, and
the bench passed (``benches/loop.py --corner ss``, schematic, with the
detector of commit a37dc08). At tt it flagged 0.707 to 0.457 ns and nothing
from 0.363 ns down. The lock bench at ss flagged 0.744, 0.651 and 0.525 ns
and nothing from 0.401 ns down.
