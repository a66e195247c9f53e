Window detector threshold at the corner limits
==============================================

With the held first edge, a 10 kOhm rppd and five sg13g2_dlygate4sd1_1 cells
on the sample clock, the threshold was 0.48 ns at tt, 0.60 ns at ss and
0.39 ns at ff, so ff fell below the 0.4 ns limit and ss sat on the 0.6 ns
limit. The gate chain was too short to cancel the gate delay in the RC path,
which holds the start flip-flop's clock-to-Q and the compare register's
setup time of about 115 ps.

The sample clock now passes six sg13g2_dlygate4sd2_1 cells (about 0.95 ns at
tt) and the rppd was raised to 17 kOhm. The threshold was then 0.50 ns at
tt, 0.58 ns at ss and 0.44 ns at ff, a spread narrower than that of R times
C alone. Those runs used the 5 fF estimate for the pump gates.
