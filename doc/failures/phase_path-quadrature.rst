Differential phase paths and quadrature
=======================================

The four single-ended clock buffers were replaced by two differential phase
paths (circuits/phase_path.sp), one for each divider output pair. Each path
is a CML buffer whose two outputs are AC-coupled into two self-biased
inverter chains, one for each polarity, with quarter-width cross-coupled
inverter pairs after the second stage and at the outputs. The quadrature
row asks for at most 3 degrees in the worst of 30 samples, which the plan
turns into a phase delay sigma of 0.56 degree from every source together
(0.45 for the divider, 0.33 for the paths).

Every figure below is from the phases bench on the schematic at tt, run as
``signoff sim signoff/pll.toml phases --corner tt --schematic --samples 30
--seed 1`` on a copy of the project with the variant in place. The seed-1
draw (samples 10001 to 10030) is not the sign-off run's draw (samples 1 to
30). The delay sigma is the rms over the four phases and the 30 samples of
each phase's offset from the mean of the four, averaged over the four clk_0
cycles and both ends of the range, with three degrees of freedom a sample.
The half-period error is the deviation of clk_180 from clk_0 (or clk_270
from clk_90) from half a period, and the skew the offset of the Q pair's
mean from the I pair's. Corner checks used the buffers bench
(``make bench B=buffers``) at the four crossings and at ss.

Attempts
--------

The following table lists the circuits that were run. Old is the
single-ended design that was in use, run on the same draw.

======  =================================================================  ============  ===========  ============  ===========================
Name    Paths                                                              Delay sigma   Worst (deg)  Median (deg)  Corners
======  =================================================================  ============  ===========  ============  ===========================
old     four single-ended buffers, every timing device 0.13 um             2.39          9.67         4.23          every corner
a1      every timing device 0.26 um, cross-coupled at every stage          not run       not run      not run       chains latched at tt
a2      every chain device 0.13 um, cross-coupled at every stage           1.74          7.89         2.87          chains stopped at ss
a3      first stage 0.26 um with a cross-coupled pair, rest 0.13 um        1.14          5.31         2.31          chains stopped at ss
a4      first stage 0.13 um (4 and 6 um), no pair on the first stage       1.51          6.61         3.10          every corner
a5      first stage 0.26 um (4 and 10 um), no pair on the first stage      1.19          4.70         2.45          ss took more than 10 ns
a6      a5 with the first stage at 0.2 um (5 and 10 um), in use            1.18          4.84         2.28          every corner
a7      a5 with stage 2 and driver 1.5 times wider                         1.06          4.22         2.15          0.50 deg matched at ss
======  =================================================================  ============  ===========  ============  ===========================

In a1 the chains latched at tt with cross-coupled pairs of a third and of a
quarter of each stage's width. Without the pairs the same chain ran, but
its edges took 75 to 105 ps and the duty cycle was 57 %. A driver at
0.26 um or 0.2 um with the width doubled (a5's other stages) gave 42 to 57 ps
edges and 45.6 to 46.4 % duty at ff_hot_low. The plan's fallback, four
single-ended buffers with every PMOS and the self-biased NMOS at 0.26 um and
the output pairs cross-coupled, did not toggle at tt with its first sizes
and was not pursued. In a7 the first stage drives a larger second stage, so
at ss the top end of the range did not settle in the phases bench (steps
moving by 0.1 degree from cycle to cycle), and a6 was kept.

Drawn, a6 failed at ss. With the pair at 0.26 um and 2.08 um2 a device, each
divider output carries about 22 fF more than the single-ended buffers put
on it, and the extracted divider no longer divided at ss: its hold phase
could not regenerate at 5.3 GHz (4.8 GHz passed), below the 5.35 GHz that
the VCO reaches with vctrl at the rail, so the phases bench saw no clock at
the top of the range. A divider rescaled to 640 Ohm or 600 Ohm loads with up
to a third more current still failed at 5.3 GHz. Half the pair (4 um at
0.26 um) let the divider reach 6.1 GHz but left the buffer too little gain
at ss, and the outputs stayed between 0 V and 0.47 V. The pair was
therefore drawn at 0.13 um with its 8 um kept (a8): the extracted divider
divides at 6.0 GHz and not at 6.3 GHz at ss, and the phases bench at ss
reads 0.18 degree matched with a duty cycle of 49.5 to 49.6 %. On the draw
above the pair's share rose from 0.19 to 0.24 degree, and the two paths
alone mismatched give 0.99 degree. In the CI run of a8 the blocks bench
found the extracted divider's highest input at ss to be 5.84 GHz (6.09 GHz
failed) against the 5.34 GHz that the VCO reaches at the rail, 9.4 % against
the 10 % rule. A divider with 640 Ohm loads and a quarter more current
divided only below 5.84 GHz, while a 6 um pair (a9) let it divide at
6.59 GHz on the same bench deck. a9's extracted cell reads 0.12, 0.17 and
0.09 degree matched at tt, ss and ff with a duty cycle of 49.5 to 49.7 %.

The following table gives a6's delay sigma with each group of devices
mismatched alone and every other device matched (kit parameter mm_ok set
to 0), against the plan's budget.

=====================================================  ===========  =================
Devices mismatched                                     Delay sigma  Budget
=====================================================  ===========  =================
every device of the bench                              1.18         0.56
divider (cml_div2)                                     0.34         0.45
CML buffer (diode, tail, pair, loads)                  0.19         0.33, all paths
coupling capacitors and self-bias resistors            0.02
first stage                                            0.47
second stage with its cross-coupled pair               0.52
driver with its cross-coupled pair                     0.76
taps, dummy loads, serializer loads, TSPC stage        0.06
=====================================================  ===========  =================

Cause
-----

The plan assumed that a stage at 0.26 um switches as fast as one at 0.13 um.
In this kit a fanout-of-three inverter of 1 um NMOS delays 57 to 68 ps at
0.13 um and 123 to 172 ps at 0.26 um, with edges of 58 to 77 ps against 113
to 191 ps (tt, PMOS 1.5 to 3 times the NMOS). The kit moves every length by
2 nm, so a stage's delay spread from length is about its delay times 2 nm
over L, and it does not fall when L doubles and the delay grows 2.5 times.
Only the driver, whose load is fixed by the serializer, gains from a longer
device, and there the wider devices slow the stage before it.

The self-biased first stage sees the CML buffer's output as a sine of about
0.2 V amplitude (A). Its feedback resistor sets the input's mean to the
output's mean, so a threshold offset d leaves a duty error of about
d / (vdd + pi A) rather than none, 0.16 % for 3 mV, which is 0.6 degree of
step. A larger first stage loads the buffer and lowers A, and at ss its gain
falls below what the rest of the chain needs.

Cross-coupled pairs on a node that swings less than the rail hold it: on the
first stage's output at ss, and at every stage when the stages were 0.26 um
long. The pairs were therefore kept only where the swing is full.

Of a9's 1.12 degree, the half-period errors are 1.25 (I) and 1.60 (Q)
degrees rms and the skew of Q against I 1.05 degrees rms. The divider alone
gives 0.34 degree, with 1.48 degrees worst of 30 by itself.

Extracted table
---------------

The stage table above was taken on the schematic, which draws one length
for a whole multi-finger device, and it put the first stage near the top.
The same breakdown on the extracted cell (``make delay-sigma CORNER=tt`` and
``CORNER=ss``, top end, 30 samples a group, threshold apart from length)
does not. At tt the divider is the largest single group (0.49 degree on
both edges). In the paths the rising edge is led by the second stage's NMOS
threshold (0.47) and the driver's PMOS length (0.37), the falling edge by
the second stage's PMOS length (0.68) and the first stage's NMOS threshold
(0.42), and nearly all the length term is PMOS. At ss the threshold terms
lead: the second stage's NMOS threshold gives 1.13 degrees on the rising
edge and the first stage's NMOS threshold 0.99 on the falling one, with the
second stage's PMOS length (1.04) next. The datasheet's phase generator
section has the whole table. The first stage's self-bias removes less of
its own offset than the estimate above suggests, but the leading terms are
the second stage and the driver, whose offsets reach the output as duty
error because their inputs ramp slowly at ss.

What is left
------------

The paths were changed after this note: each chain's input is now biased
from the clock it makes, which removes most of the duty error (note on duty
loops on the phase paths). The text below is the state before that change.

The quadrature row stays open with a9's figure from the sign-off run. A
duty-cycle loop on each path, sensing the mean of op against that of on and
steering the first stage's inputs, would remove the half-period errors and
leave the skew, about 2.2 degrees worst of 30 on the draw above (2.1 times
its rms). Its sensing pair must hold its
offset below 1 mV (about 20 um2 a device) because 1 mV there is 0.04 % of
duty, and with a loop gain near 10 it settles within the bench's 10 ns only
if the sensing filter is the one slow pole. It is not built.
