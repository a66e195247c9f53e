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

Attempts on the delay spread
----------------------------

Each attempt changed the buffer only. It was run through the phases bench
(transistor VCO at both ends of its range, serializer loads) on the
schematic at tt with every device mismatched, each sample as the sign-off
run makes it (mismatch model sections and one fixed seed). The divider alone
mismatched gives 0.05 to 1.50 degrees on seeds 1 to 10, so the buffers must
come near 1.5 degrees by themselves.

One device at a time was offset by 5 mV in buffer 0. In the circuit in use
the pre-stage tail (sigma about 1.3 ps) and the self-biased NMOS (about
1.5 ps) dominate, because the tail current sets how fast x crosses the
threshold and that NMOS turns on during the slow rise. Setting the kit's
length and width mismatch to zero left a median of 3.8 degrees against 4.8,
so threshold and mobility mismatch dominate.

The following table lists the attempts. Power is the phase generator's at tt
with the serializer loads, and delay runs from the divider's crossing to
clk_0 at tt without mismatch.

======  ====================================================  =====  ===========  ============  ==========  ==========
Name    Change from the circuit in use                        Seeds  Worst (deg)  Median (deg)  Power (mW)  Delay (ps)
======  ====================================================  =====  ===========  ============  ==========  ==========
v0      none                                                  1-10   8.26         5.84          5.6         202
a1      tail 500 uA, loads 1.6 kOhm                           1-10   8.00         5.17          6.5         187
a2      tail 750 uA, pair 3 um, loads 1.35 kOhm               1-10   7.22         4.71          7.5         172
b1      tail and diode 0.5 um long, 10 um2 tail               1-6    6.63         4.53          5.7         not run
d1      a2 with b1's tail, wider inverters, 121 fF coupling   1-6    4.88         3.60          7.8         169
d4      d1 with the 96 fF coupling kept                       1-6    4.63         3.65          7.8         not run
e1      d1's pre-stage, pren coupled, one inverter fewer      1-6    4.08         2.50          7.5         not run
e2      e1 with a 12 um driver PMOS                           1-30   6.21         3.17          7.4         145
e3      d1's pre-stage, self-biased inverter into the driver  1-6    4.81         2.42          7.2         not run
e4      e2 with larger inverters                              1-9    4.82         2.89          7.7         not run
======  ====================================================  =====  ===========  ============  ==========  ==========

A faster pre-stage alone (a1, a2) shortened the delay but left the spread,
because the stages behind it still read slow edges. Larger coupling
capacitors slowed the self-bias of x past the bench's 10 ns of settling.
Removing one restoring inverter (e1, e2) took 24 ps off the delay and gave
the lowest median. The e2 circuit was run on all 30 seeds: worst 6.21
degrees, median 3.17, 13 of 30 samples within 3 degrees. It keeps the duty
cycle at 49.4 % to 51.8 % over the corners and crossings, but it draws
7.43 mW at tt against 5.1 mW and needs a new buffer layout, while its worst
sample is no better than the circuit in use (6.14 degrees over the 30
samples of signoff sim on the extracted layout). The circuit in use was kept.

The case is open, and the quadrature row stays on the list of open items
with its best figure. What remains is threshold offset read on edges of 30
to 50 ps in every stage. A buffer that meets 3 degrees in the worst of 30
samples needs a delay sigma near 0.6 ps, about a fifth of the present value,
which calls for averaging (a pseudo-differential converter with its two
chains cross-coupled) or a per-phase trim, the quadrature-trim loop that
the plan names as the next step. Neither is built.
