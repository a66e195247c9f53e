Varactor gates above the oxide rating
=====================================

With the first-cut slices (gates at vdd, 1.05 V and 0.85 V through 6:1
coupling capacitors), benches/vco.sp measured 1.40 V from gate to channel at
vctrl 0.3 V at tt, and 1.50 V at ff and at ss, -40 C, 1.26 V with bcs
passives. The thin-oxide devices must see no more than 1.26 V.

The gate of a slice sits at its DC level plus about 0.8 of the tank swing
(0.5 to 0.55 V), while the channel sits on vctrl, which may be as low as
0.3 V. Slice 1 at vdd therefore peaked near 1.7 V. Lowering every level
below 1.0 V moved the capacitance steps out of the top of the window, and
the gain there fell to 90 MHz/V.

Each candidate slice (a gate level and a coupling ratio) was simulated alone
at the three corners, and the two that gave the flattest gain in the middle
of the window with the widest tuning were kept. Slice 1 has its gates at
vdd behind a coupling capacitor of 0.7 times its varactor, so only about
0.3 V of swing reaches them and they tune the top of the window. Slice 2
(twice as wide) has its gates at 0.8 vdd behind a 3.4:1 capacitor and tunes
the lower two thirds. The largest gate-to-channel voltage is now 1.22 V,
at ss, -40 C, 1.26 V with bcs passives.
