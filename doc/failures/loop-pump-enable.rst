Pump charge of the wrong sign after enable
==========================================

The first form of the loop bench's transistor step enabled the pump one
reference cycle before the first counted edge, as the lock bench does, with
div lagging by 0.3 ns. The pump's two output switches then carried -92 fC
and -36 fC in the first two counted cycles, where the PFD's 0.3 ns of UP
called for about +75 fC, and the filter's plates confirmed the loss (-117 fC
in the first cycle). From the third cycle after enable the charge followed
the PFD (+87, +82, +78 fC). The sign check would have counted two wrong
cycles on a correct loop.

The dummy node and the follower OTAs were not probed in that run. The pump's
own description fits: the OTAs cannot carry a whole pump current, so after
enable the 2 pF dummy node takes some tens of ns to follow the output, and
until then each switching edge shares charge between the output and the
switch nodes.

The bench now enables the pump 1.5 ns after the first reference edge and at
least three reference cycles before the first counted edge, and the
Verilog-A settling runs hold four cycles in lock with the pump on before the
reference steps. The controller enables the pump at the start of ACQUIRE, so
the first cycles of an acquisition see the same charge.
