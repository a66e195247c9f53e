Lock run started on a start-up edge of the dividers
===================================================

The first form of the lock bench held the reference low, found the first
divided edge in a short run, and placed the first reference edge 0.6 ns after
it. The whole-transistor run then reported a start error of 0.78 ns, yet one
cycle later the error was 0.18 ns and the final error 6 ps. The first divided
edge, at 0.57 ns, came from the TSPC chain settling out of its operating
point, and the next one followed 7.6 ns later instead of one reference period.
The run had in fact started nearly settled, which is the case that the start
row exists to catch. The pump had also run DN from that edge until the first
reference edge, which drove vctrl down before the counted cycles began.

The bench now starts with the pump off, finds a divided edge one whole period
after the one before it, starts the reference after the first divided edge,
and enables the pump one cycle before the first counted reference edge. The
start error is measured at that edge.

The lock measurement itself now fails such a run. div must lead at the first
counted edge, as the bench sets it up, and the second cycle must still lead
by at least half as much, because the loop removes well under a quarter of a
phase step in one cycle.
