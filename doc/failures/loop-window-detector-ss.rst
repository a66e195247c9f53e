Window detector misses a 0.66 ns cycle at the slow corner
=========================================================

The loop bench's Verilog-A settling run at ss (1.14 V, 105 C), with the
window detector on a MOS gate capacitor, failed the lock measurement's flag
check: the first counted cycle, with div 0.661 ns ahead, was not flagged, the
next two (0.585 and 0.483 ns) were, and before the counted cycles a cycle
0.05 ns off had been flagged. The bench's settling runs at tt flagged every
cycle of 0.45 ns or more and none of 0.40 ns or less.

The detector's nodes, probed in a 60 ns copy of the run, show two faults.
The compare register is clocked by sample, a delayed copy of UP and DN
together, which is only as wide as their overlap: about 150 ps at ss. On the
counted cycle late was high 0.4 ns before sample rose, yet wide reached only
0.11 V and fell back, so the register did not take the level. In the first
cycles the overlap was 96 to 118 ps, and the dlygate4sd2 chain passed no
sample at all, so the start flip-flop was not cleared for 14 ns and a later
compare read a stale first edge.

Fixed in the window detector: UP and DN together now set a latch that holds
the last edge until the first delay cell rearms it, so the compare register's
clock is one cell wide whatever the overlap. The note
window_detector-narrow-overlap gives the steps and the thresholds. With that
detector the loop bench's settling run at ss (``benches/loop.py --corner ss``,
schematic) flagged its first three counted cycles (0.667, 0.592 and 0.488 ns)
and no later one, and passed.
