Bank too narrow for the crossings
=================================

benches/vco.sp on the first cut gave 4.914 GHz for band 0 at the top of
the window (0.84 V) with ff devices at 105 C, 1.14 V and wcs passives,
below 4.92 GHz, while band 15 at 0.3 V reached 4.676 GHz with ss devices at
-40 C, 1.26 V and bcs passives, only 44 MHz below 4.72 GHz. The top needed
1.6 % more, the bottom had 0.9 % to give, so no shift of the bank could
clear both.

The MIM capacitors (bank, fixed capacitor) and the MOS capacitance (pairs,
varactors, switches) move in opposite directions at the corners, and the
two crossings take the worst of each. A drawn tank only runs slower, so the
top also needs margin.

The bank capacitors and switches were scaled by 1.22 and the fixed tank
capacitor reduced from 158 fF to 131 fF. With the redesigned varactor in
place, band 0 now reaches 5.028 GHz at the fast, hot, low-supply crossing
and band 15 starts at 4.697 GHz at the slow, cold crossing. Because the bank
steps are equal in capacitance, the step grows as the cube of frequency:
about 36 MHz near 4.7 GHz and up to 52 MHz between bands 0 and 1 at ss.
