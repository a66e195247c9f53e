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

The model is kept as it is, without a clip, and the VCO curve must be fitted
over the whole range that the pump tables can drive vctrl to. The
hand-written set now spans 0.05 to 1.15 V and locks. A fitted file whose span
stops short of the pump's compliance fails lock_time with the same assertion.
