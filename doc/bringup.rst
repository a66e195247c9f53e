=========================
selvedge-clock loop bring-up
=========================

1 Method
========

The loop was first closed with behavioural blocks (models/behavioural/), each
with the ports of its transistor block, and the blocks were then brought to
transistors one step at a time. Every step is one run of the lock bench at tt
outside sign-off::

    python3 benches/lock.py --behavioural CELLS --param band=B --param vstart=V

where CELLS lists the blocks still behavioural. The behavioural VCO runs at
4.8 GHz at band 8 and 0.7335 V, the transistor VCO at band 7 and 0.594 V, and
each step was preset to its own VCO's point. Every step used the lock bench's
own start (section 3), with div leading the first counted reference edge by
0.6 ns at the sources. The behavioural
blocks use ideal sources and XSPICE gates, so they serve only this bring-up and
are never part of the IP.

2 Steps
=======

The table gives the lock bench's figures at each step, with the preset band
and vctrl of the step's VCO. The window-detector flags in the last 16 cycles
were 0 at every step.

.. list-table::
   :header-rows: 1

   * - Step
     - Blocks on transistors
     - Preset
     - Start error (ns)
     - Final error (ps)
   * - 0
     - none
     - band 8, 0.7335 V
     - 0.686
     - 56.6
   * - 1
     - bias_gen, charge_pump, loop_filter
     - band 8, 0.7335 V
     - 0.687
     - 85.7
   * - 2
     - and pfd, window_detector
     - band 8, 0.7335 V
     - 0.688
     - 69.5
   * - 3
     - and ref_buffer
     - band 8, 0.7335 V
     - 0.781
     - 93.9
   * - 4
     - and vco, vco_bias
     - band 7, 0.618 V
     - 0.780
     - 0.7
   * - 5
     - and cml_div2, cml2cmos, phase_tap
     - band 7, 0.618 V
     - 0.773
     - 73.4
   * - 6
     - every block
     - band 7, 0.618 V
     - 0.756
     - 62.7
   * - 7
     - every block, the lock bench as committed
     - band 7, 0.65 V
     - 0.731
     - 42.8

The loop stayed locked at every step. The final error is the mean absolute
phase error over the last four of 40 reference cycles, and it is dominated by
the slow tail of the loop's zero, which grows with the start error (doc/
failures/lock-start-error.rst). Step 3 adds the reference buffer's delay of
about 90 ps to the start error, which shows in the final error. In step 4 the
behavioural divider put no load on the tank, so vctrl settled near 0.47 V,
well below its preset, and that step's small final error is not comparable
with the others. Step 6 settled
near 0.65 V on vctrl rather than at 0.618 V, so the committed bench presets
0.65 V (doc/failures/lock-preset.rst). Step 7 was the sign-off run of the lock
bench at the time. The bench now finds its own band and vctrl at each corner
(section 3).

3 Lock bench start
==================

The pump is held off while the VCO and dividers start, as it is in the
controller's search, and vctrl and the C1 plate are preset by initial
condition to the operating point of the corner. The bench finds that point
itself (selvedge/operating_point.py). The band is chosen as the
controller's search chooses it, from benches/vco.sp with vctrl at vdd/2.
The whole loop is then run with the pump off at that band, once with hold
high, which ties vctrl to vdd/2, and once with vctrl preset 0.15 V toward
the target, and the vctrl at which div_out meets the reference is
interpolated between the two. When it falls outside the control window, the
neighbouring band is measured the same way. The loop bench uses the same
search. With the tt preset of the first bench (band 7, 0.65 V) the ff
pre-run found no two divided edges one period apart, because the divided
period was 1.6 % long (doc/failures/lock-corner-preset.rst).

A first run of 24 ns with the pump off finds a divided edge that
follows a whole reference period. The lock run then starts the reference
after the first divided edge, so that the PFD pairs each reference edge with
the divided edge before it, and places the reference so that div leads the
first counted reference edge by 0.6 ns at the sources. The pump is enabled
1.5 ns after the reference edge one period earlier. The counted cycles begin
at the first reference edge after that, and the start error is measured there
at the PFD inputs, where the reference buffer's delay adds to it.

An earlier form of the bench held the reference low until its first edge and
placed that edge 1 ns after the first divided edge. The first divided edge
comes from the dividers' start-up, not from a whole count of 32 VCO cycles,
and the run reported a 0.78 ns start while the error one cycle later was only
0.18 ns. The first reference edge is now placed after a regular divided edge,
and the earlier cycles, with the pump off, are not counted.
