Open bank switches above the oxide rating
=========================================

The stress figure added to benches/vco.sp also measures the bank switches.
On the first cut an open switch had its gate at 0 V and both nodes pulled to
vdd, so the tank swing coupled through the bit capacitors took them to
1.78 V above the gate at tt and 1.88 V at ff.

The nodes of an open switch were pulled to the inverted bit, that is to
vdd, to keep the swing from turning the switch on. Half that level is
enough for the same purpose, because the coupled swing (about 0.6 V) then
just reaches 0 V.

The bit inverters now run from a 0.45 vdd tap (vbank) of the varactor bias
string, so an open switch rests at 0.45 vdd and peaks at 1.2 V or less from
gate to drain. A closed switch has its gate at vdd and its nodes at 0 V with
a small ripple, and sees vdd plus about 50 mV from gate to source (1.31 V
at ff), which is the same as any logic gate at the top of the supply range.
