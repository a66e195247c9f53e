Tail current spread over the corners
====================================

With the 240 um tail in triode the VCO drew 1.65 to 1.97 mA at ss and 2.66
to 2.94 mA at ff (3.4 to 3.8 mW) against a budget of 2.0 to 2.5 mA and
3.0 mW. The current was set by the pairs and the supply, not by the mirror.

The tail node rests near 0.1 V while the reference diode had 0.57 V from
drain to source. A short-channel mirror with such different drain voltages
does not copy its ratio, and a plain 44:1 mirror gave 1.5 to 2.1 mA.

The reference is now 8 um wide with a 5.6 kOhm resistor between gate and
drain, so its drain sits about 0.3 V below its gate, near the tail's own
drain voltage, and the tail is 46 times the reference (368 um). At ff the
mirror now sets the current (2.17 to 2.43 mA, at most 3.12 mW). At ss,
1.14 V and 105 C the tail has only 70 to 90 mV and the pairs still set it
(1.56 to 1.88 mA). Every band starts within 1.92 ns at every corner.
Wider pairs raised ss to 1.74 to 2.02 mA but added 90 fF to the tank,
which the bank widening could not spare.
