Controller setup slack and the window abort
===========================================

With the reference watchdog added, the routed controller kept 0.003 ns of
setup slack at the slow Liberty corner (a run of benches/flow.py before the
fix), against 0.394 ns before. The worst path ran from the sequencer's state
through the band choice's miss arithmetic, the failure decision and the
window abort into the enables of the window's count registers, some twenty
gates. A try with a larger setup repair margin in the flow (0.2 ns) gave
-1.30 ns after extraction, because the repair's rebuffering made the path
longer, and was dropped.

Cause
-----

A band that misses the target was failed with the window aborted, so the
abort, which reaches every window register, waited for the choice's
arithmetic. The logic of that path did not change with the watchdog, and
the larger placement took the rest of its margin.

Fix
---

A band is chosen only when its window completes, and the window is idle
then, so a missed band now fails the calibration without aborting the
window. The other failures (div_out stopped, a window timeout, a second
acquisition timeout) still abort it. The routed controller keeps 0.502 ns of
setup slack at the slow corner in the sign-off run of commit 59e3bed, with
the logic bench's 95 cases passing.
