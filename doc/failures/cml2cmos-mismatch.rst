Clock buffer offset and quadrature
==================================

The AC coupling removes the pre-stage's DC offset from the crossing, and the
self-biased inverter sits at its own threshold. The quadrature budget gives
the four buffers 1.0 degree for what remains, as the worst of 30 mismatch
samples.

Each buffer's delay was measured from the divider's differential crossing to
its output crossing at the serializer threshold, with the buffer testbench
at tt and 4.8 GHz, the kit's mismatch models on the buffer devices and the
divider, taps and loads held matched. The spread of that delay over the four
buffers sets the buffers' share of the quadrature error.

The following table lists the results for five fixed seeds. The delay
sigma is the rms of each buffer's delay about the mean of the four, in
degrees of the 2.4 GHz clock. Each group was also run alone, with every
other buffer device matched.

=========================================  ===================  ==============================
Devices with mismatch                      Delay sigma (deg)    Quadrature error (deg)
=========================================  ===================  ==============================
Every buffer device                        2.84                 2.64, 4.83, 5.87, 3.83, 10.01
Pre-stage (pair, tail, loads)              0.93                 1.17, 0.98, 1.74, 3.65, 1.53
Self-biased inverter                       1.54                 4.13, 2.54, 3.75, 0.32, 4.87
Second inverter                            1.29                 0.61, 2.48, 4.53, 0.79, 1.40
Third inverter                             0.70                 0.27, 0.47, 1.39, 0.84, 2.23
Driver                                     0.51                 0.84, 1.51, 1.12, 1.33, 0.26
=========================================  ===================  ==============================

The circuit before the slow-corner fix gave 4.19, 5.85 and 2.98 degrees on
the first three seeds, so the fix did not cause the spread.

Cause
-----

Most of the spread moves both edges of a buffer together. Over the same five
seeds the duty cycles of the four phases differed by at most 2.3 points
(about 9 ps of high time), while one step between adjacent rising edges was
11.6 ps off its nominal 104 ps. The buffer's delay from the divider to the
serializer input is about 215 ps at tt, and most of it is spent on slow,
partial-swing edges in the pre-stage, the self-biased inverter and the
second inverter, where a small change in drive moves the crossing by several
picoseconds. The kit's mismatch model varies every gate length by 2 nm
regardless of area, 1.5 % at 0.13 um, so wider devices reduce the spread far
less than the area rule suggests. The self-biased inverter also passes its
threshold offset to y as a DC shift, which the second inverter reads on a
slope of about 10 mV/ps (a 10 % wider self-biased NMOS moved the output edge
by 1.9 ps), and that part moves the two edges in opposite directions.

Attempts
--------

A second coupling capacitor and self-bias resistor ahead of the second
inverter gave 3.3 to 7.9 degrees on four seeds with every buffer device
mismatched, because the self-biased second stage has a gain near one and
passes the same slow edge on.

Two duty-cycle loops were tried, since they remove the part that moves the
edges apart. Taking the self-bias resistor from the third inverter's output
in place of y (three inversions) halved the duty spread and gave 50.2 % to
50.7 % at tt, at ss and at ss with 5.4 GHz input, but the delay sigma only
fell from 2.84 to 2.67 degrees, and with no input the buffer ran free at
1.3 GHz. A Miller
integrator (96 fF around a 4 um and 6 um inverter, 22 kOhm to 84 kOhm from
the output) that set the coupled input through 3 kOhm settled within 10 ns
at tt with 49.6 %, but at ss every version fell into a limit cycle of about
2.9 ns in which the clock stopped for several cycles. Inverters of 0.5 um
and 1 um length settled too slowly and sat at 46 % to 48 %, because their
threshold lies below the serializer's.

With every device of the phase generator mismatched (divider, buffers, taps
and loads, the same testbench and seeds), the quadrature error was 2.98,
2.21, 4.38, 5.80 and 5.29 degrees, while the duty cycle stayed within
49.4 % to 51.6 %.

The case is open. The buffers' share of the quadrature budget is not met by
the circuit in use, and a circuit that meets it needs far less delay on
partial-swing edges or a per-phase trim.
