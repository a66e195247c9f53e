Lock run at the corners from the typical preset
===============================================

The lock bench preset band 7 and vctrl 0.65 V at every corner, the point
found by hand at tt (lock-preset.rst). The design review of the first loop
found that this point runs about 45 MHz high at ss and 74 MHz low at ff. At
ff the divided period is 1.6 % long, so the pre-run found no two divided
edges within 1 % of a reference period and the bench stopped.

The cause is the tank. Its MIM and MOS shares move in opposite directions
over the corners, so the band that meets 4.8 GHz changes from corner to
corner, and the loop's wire load moves the frequency by about 12 MHz from
the VCO testbench.

The bench now finds its own operating point at each corner
(selvedge/operating_point.py). The band is chosen as the controller's search
chooses it, in the VCO testbench at vdd/2. Two runs of the whole loop with
the pump off, one with hold high and one with vctrl preset 0.15 V toward the
target, give the vctrl that puts div_out at the reference. At tt the loop ran
10.9 MHz below the VCO testbench at band 7 and vdd/2. In the whole loop
at tt (band 7, vctrl and the C1 plate preset to 0.65 V, pump and hold off)
the VCO's start pulled the mean of vctrl down to 0.621 V in the first 3 ns,
and it recovered to 0.645 V over the next 35 ns while the frequency rose by
8.5 MHz. Each loop run therefore pairs the frequency with the mean vctrl of
the same window, 10 to 20 ns after the start. About 3 MHz of the rise is not
explained by vctrl and was still settling at 40 ns, which leaves the preset
about 15 mV high.

The table gives the points found, from `python3 benches/lock.py --corner C`
(schematic), and the divided frequency that the pre-run then measured at
that preset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - vctrl (V)
     - KVCO between the two levels (MHz/V)
     - Pre-run divided frequency (MHz)
   * - tt
     - 7
     - 0.6466
     - 203
     - 149.945
   * - ss
     - 8
     - 0.6281
     - 210
     - 150.059
   * - ff
     - 4
     - 0.6002
     - 226
     - 150.053
