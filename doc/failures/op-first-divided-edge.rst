Operating-point search and the first divided edge
=================================================

The operating-point search of the lock and loop benches runs the whole
transistor loop with the pump off and reads the VCO's frequency and the mean
vctrl between 10 and 20 ns. It also checks that the last interval of
div_out is 32 VCO periods, which needs three rising edges of div_out.

With the differential phase paths in place, the first CI run stopped both
benches at every corner with "2 divided edges, where 3 are needed" in the
held run at 20 ns. The first divided edge came at 7.51 ns (tt), 8.61 ns (ss)
and 7.32 ns (ff), about one nanosecond later than with the single-ended
buffers, because the paths' cross-coupled stages start from a balanced
state and need a few cycles to resolve. The third edge therefore fell at
20.9 to 21.9 ns, after the run's end.

Cause
-----

The run's end was set by the measurement window and left no margin for a
later first edge.

Fix
---

The loop runs now stop at 23 ns (LEVEL_STOP in selvedge/operating_point.py),
while the frequency and vctrl are still read between 10 and 20 ns. The lock
bench's pre-run, which pauses until two edges one period apart end after
12 ns, and the loop bench's 24 ns pre-run were not changed.
