VCO fitted span narrower than the pump's reach
==============================================

The first lock-time run with the controller around the real-number models
stopped on the VCO's span assertion 3 ns into ACQUIRE, at vctrl 0.1495 V. The
hand-written parameter set then had the least span the fitted parameter file
allows, 0.15 to 1.05 V, with pump tables that fall to zero within about 0.1 V
of either rail.

In the first ACQUIRE cycle the divided edge can be up to a reference period
from the reference edge. The pump then runs one side alone for several ns, at
0.46 V/ns into 0.54 pF, and the model lets vctrl move as far as the pump's
tables deliver current. That is past 0.15 V on the way down and past
1.05 V on the way up, so every acquisition that starts with a large phase
error leaves a span of 0.15 to vdd - 0.15.

The first fit of the typical corner from the block benches (span 0.15 to
1.05 V, pump tables that still give 92 uA up at 1.15 V and 100 uA down at
0.05 V) shows the same. lock_time stopped at 150.625 MHz (0.1494 V) and
153.75 MHz (0.1470 V) and locked at 147.5 MHz, and phase_step from a 3 ns
start at band 9 stopped at 1.0529 V, and from -3 ns at 0.1496 V.

The model is kept as it is, without a clip, and the VCO curve is fitted over
the whole range that the pump tables can drive vctrl to, 0 to vdd. The
hand-written set now spans 0.05 to 1.15 V, and the committed typical fit
spans 0 to 1.2 V. With it, lock_time locks at all three frequencies (8.85 to
8.96 us) and phase_step runs from 3 ns and -3 ns starts.
