Window detector delay swallowed short pulses
============================================

The first window detector delayed the OR of UP and DN through an rppd and
cap_cmim stage and sampled it on the AND of UP and DN, delayed by a gate
chain. At tt the flag stayed low up to 0.7 ns of skew, and at 0.6 ns the
delayed node never crossed. The RC stage acts as a filter, so an OR pulse of
0.8 ns cannot reach the sense inverter's threshold when the stage delay is
longer than that.

The first edge now sets a kit flip-flop, whose held output drives the RC
stage. The flip-flop is cleared by a stretched copy of the sample clock after
the compare register has taken its value, and a PMOS recharges the RC node
between cycles.
