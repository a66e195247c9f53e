Outage run resumed after a pause
================================

The lock bench goes on from its locked state into a reference outage, in
the same paused ngspice run (selvedge.spice.Session). The first version
found the watchdog's bound edge as the pre-run finds its divided edges. It
paused after each divided edge of the outage, read div_out and resumed, so
that hold and pump_en could be set at the twelfth edge with the VCO slowing
as vctrl fell.

At tt, ss and ff the resume after the lock part's last pause went on, and
the next resume failed at once with "Timestep too small; time = 2.96697e-07,
timestep = 5e-24: trouble with node "hold"" at tt, the same at 298.23 ns at
ss, and at 296.52 ns on node vss#branch at ff. That pause fell 1.3 ns after
DN had turned on for good.

Short runs at tt built from the bench's own functions (four or six counted
cycles, then the same pauses) failed in the same way at 16 of 16 resumes:
at the end of the counted cycles with or without the reference altered,
1.3 ns after DN turned on, and 31 ns after it with vctrl settled at the
pump's floor. The committed deck with vhold as a DC source failed alike.
Altering vhold again, ``option method=gear``, ``option method=trap``,
``option itl4=100`` and ``option itl4=500`` before the resume changed
nothing. Each failure came about 1 ps after the pause. A run with no pause
after the reference had started went through the whole outage.

Cause
-----

In the ngspice sources read (CKTdoJob), a resume runs the transient's
set-up and its initial conditions again. Why the step then collapses in
this circuit once the loop has run was not found. Every resume in the
pre-run, with the pump off, still goes on.

Fix
---

After the lock part's last pause the run is resumed once and not paused
again. That resume went on at tt, ss and ff in every run. The twelfth edge
is predicted from the locked divided period, made longer by the ratio of the
VCO testbench's frequencies at the locked vctrl and at 0.02 V, the pump's
floor. A run of the whole loop preset at the floor, tried first, predicted
the edge 62 ps late at tt, but its operating point failed at ff (again on
node hold) and its divider started too late at ss. The outage's measurement
fails unless hold reaches vdd/2 no earlier than the twelfth edge that the
run produced and at most 0.5 ns after it. With the reference stopped low
(benches/lock.py outside signoff, on the schematic), the predicted edge came
54 ps (tt), 99 ps (ss) and 47 ps (ff) after the simulated one, and hold
reached vdd/2 225, 266 and 223 ps after it, including the 100 ps that the
bench allows for the watchdog's own delay.
