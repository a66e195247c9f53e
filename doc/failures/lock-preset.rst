Lock run preset from the planned tuning curve
=============================================

The first whole-transistor lock run was preset to band 8 and vctrl 0.6 V,
where the plan put 4.8 GHz. The measured tuning curve of the VCO puts band 8
at 4.772 GHz at 0.6 V, and 4.8 GHz at 0.742 V, so the loop started 28 MHz low
as well as 1 ns off in phase. The C1 plate had to slew by about 0.15 V through
the 16 kOhm resistor, vctrl settled near 0.80 V, and the mean error over the
last four of 40 cycles was 99 ps, at the edge of the 100 ps row.

Band 7 runs at 4.800 GHz at 0.594 V in the VCO testbench, but the loop puts
3 fF more wire on each tank node. A whole-loop run preset to 0.618 V ended
with vctrl near 0.65 V between the pump's pulses and still drifting up. The
bench now presets band 7 and 0.65 V on both vctrl and the C1 plate.

That preset held at tt only. The bench has since found its own band and
vctrl at each corner (lock-corner-preset.rst).
