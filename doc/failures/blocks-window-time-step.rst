Window detector thresholds move with the time step
==================================================

To shorten the blocks bench, benches/window_detector.sp was run at tt with
its largest time step raised from 10 ps to 40 ps. The run took 80 s instead
of 190 s, but both thresholds fell by one staircase step (ref leading from
0.4630 to 0.4437 ns, div leading from 0.4858 to 0.4689 ns) and the listed
0.45 ns cycle flagged. The detector's RC node and compare register decide
within a few picoseconds, so the integration error of the longer steps
moves the flag step. This was the detector before its change for narrow
overlaps.

The time step was left at 10 ps. The blocks bench takes its thresholds from
benches/window_threshold.sp instead, which runs the staircases' skews near
each flag step only.
