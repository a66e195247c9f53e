Clock buffer duty cycle at the slow corner
==========================================

The phases testbench at ss (1.14 V, 105 C) first failed every rise and fall
time measurement, because clk_0 to clk_270 never reached 80 % of the supply.
The self-biased inverter was 1 um wide and fed a 2 um stage, and near its
threshold its gain at 2.4 GHz was only about 1.3, so the chain never switched
fully. Doubling every stage restored full swing but left a duty cycle of
62 %. A wider pre-stage pair (6 um) to raise the swing at the inverter
loaded the divider so much that the divider stopped at ss, so the pair was
kept at 2 um and its current raised from 150 uA to 250 uA instead.

Cause
-----

The low gain of the self-biased inverter is only the start. With the buffer
testbench on the whole phase generator at ss, the coupled input swings
0.37 V and the self-biased inverter passes 0.47 V to the next stage, still
with a duty cycle of 51 % about its mean. That stage was twice its size and
drove the output stage directly. Fed a partial swing at ss, it pulled its
output down to 0.10 V but up only to 0.86 V, so the output stage switched
early on one edge and late on the other. The duty cycle became 43 % at that
node and 59.6 % at the serializer input. More current in the pre-stage did
not help, because the pair is limited by the divider's 0.4 V swing, not by
its load. Three inverters between the coupling and the serializer cannot
regenerate 0.47 V at 2.7 GHz at ss.

Fix
---

The self-biased inverter is now 3 um and drives a 2 um stage, so its output
reaches 0.23 V to 0.91 V at ss. A further 4 um stage brings the signal to
full swing before the 8 um driver, and the coupling capacitor takes prep in
place of pren to keep the polarity. The duty cycle then sat about 0.7 point
low at every corner, because the rising path has one more PMOS edge than the
falling one. A wider driver PMOS (14 um) centres it. The attempts below are
from the buffer testbench on the schematic at 4.8 GHz input unless noted.

The following table lists each attempt with the lowest duty cycle of the
four phases (the highest is within 0.1 point of it) and the power of the
phase generator at tt.

============================================  =============  =============  ==============  =======
Attempt                                       tt (%)         ss (%)         ss 5.4 GHz (%)  tt (mW)
============================================  =============  =============  ==============  =======
Original, 2 um inverter into a 4 um stage     50.4           59.6           not run         4.67
Next stage 2 um, three inverters              not run        60.1           not run         not run
Pre-stage 375 uA with 1.8 kOhm loads          not run        no full swing  not run         not run
Four inverters, prep coupled                  49.3           48.5           not run         4.95
Four inverters, wider middle and driver PMOS  48.9           47.0           not run         5.05
Four inverters, driver PMOS 14 um             50.3           50.1           45.7            5.02
Five inverters, pren coupled                  51.2           50.6           51.3            5.23
Four inverters, 3 um self-biased inverter     50.2           51.4           49.9            5.09
============================================  =============  =============  ==============  =======

The last line is the circuit in use. Over the corners and crossings and at
4.5, 4.8 and 5.4 GHz input, every phase stays between 49.8 % and 51.6 %,
with rise times of 24 ps to 48 ps and fall times of 22 ps to 42 ps at the
serializer input. The phase generator draws 5.09 mW at tt with the
serializer loads on their own supply. With the buffer extracted from its
layout (capacitance only, divider and wiring between the cells from the
schematic) the range is 48.4 % to 51.1 %, lowest at ss with 5.4 GHz input.
