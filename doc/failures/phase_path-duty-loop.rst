Duty loops on the phase paths
=============================

At ss the differential phase paths missed the quadrature row by most of a
factor of three, and the extracted delay-sigma table showed why: the chains
turn threshold offsets into duty error, because at ss every stage input
ramps at only about 4.5 V/ns. A duty loop on each path was the plan's
remedy. Three active loops were built and none was kept. The path now biases
each chain's input from the clock it makes, which is a passive duty loop.

Every figure below comes from the phases deck run outside signoff on the
schematic, with each finger drawn as an instance of its own (as the
extracted cell draws it), at ss at the top end of the range, on mismatch
seeds 50001 to 50012. That draw is neither the sign-off draw nor the second
draw of the datasheet. Breaking the paths' spread down by group on that draw
gave a half-period error of 2.95 degrees rms from the chains, 0.43 from the
divider and 0.24 from the CML buffer, and an I-to-Q skew of 0.98, 0.46 and
0.29 degrees.

Attempts
--------

The following table lists the loops that were run.

======  ==================================================================  =================================================
Name    Loop                                                                Result at ss
======  ==================================================================  =================================================
d1-d4   OTA integrating op against on, correction current into xa or        limit cycle of 8 to 10 ns, or a 20 ns slew from
        into xa and xb                                                      the rail it winds up to before the clocks start
d5-d9   same, degenerated OTA, sense divider, PI zero on the xa pole        settles in 12 to 20 ns; with mismatch the
                                                                            half-period error rose to 13 degrees rms
d10     proportional, resistive-load amplifier and a steering pair          oscillates with 6 to 8 ns period, outputs stall
c0-c2   common-mode loop on the mean of op and on (or of the taps)          settles in about 9 ns, but regulates the mean,
                                                                            which sits 0.5 to 1.1 % from the duty at the
                                                                            serializer's threshold, and the tap's own
                                                                            delays add 5 %
w0      each chain's input biased from its own output                       half-period error 1.11 degrees rms against 3.15,
                                                                            common miss 3.8 to 7.1 degrees over corners
w0p14   w0 with the stage-1 PMOS at 14 um                                   kept; see the datasheet's phase generator section
======  ==================================================================  =================================================

Cause
-----

Three things defeated the active loops. The output pairs make the two
chains' duty errors hysteretic: a differential correction of 20 mV at xa and
xb held the outputs until both drivers pushed together, so every loop with
gain enough to matter had a limit cycle. The bias node xa has a time
constant of about 2 ns of its own (20 kOhm and the coupling capacitor), and
the bench's window leaves about 8 ns after the clocks start, which no loop
with that pole and a sense filter fitted. And at DC both outputs are static,
so a loop on op against on starts wound up to one rail.

A loop on the mean of a clock regulates its mean, which equals the duty at
the serializer's threshold only for symmetric edges. At ss the two differ by
0.5 to 1.1 %, more than the error to be removed.

Fix
---

Each chain's self-bias resistor now returns from the clock it makes (op for
chain A) instead of from its first stage. Three inversions lie between them,
so the feedback is negative, and the mean of op then settles to the first
stage's threshold. Every threshold or drive offset in the chain moves op's
duty by a quarter to a sixth of what it did. The first stage's threshold
sets the common duty, so its PMOS width centres it, and the centring holds
within about 1 degree over tt, ss and ff and both ends. The resistor must
not fall below 20 kOhm: with 10 kOhm the three stages and the resistor
rang on their own and the clocks stopped. The common mode settles with about
3 ns, which the phases bench's 16 ns of settling covers.

The remaining spread is skew, the common delay of each path, which no duty
loop touches. On the draw above the chains still give 1.05 degrees rms of
I-to-Q skew, the divider 0.51 and the CML buffer 0.32. Heavier second stages
and drivers (1.5 times) stopped the chains at ss because the first stage
could not drive them, and 1 um fingers everywhere spread the phases more
than 2 um fingers did.
