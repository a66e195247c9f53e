Bank above the lowest channel at mid-rail
=========================================

With ss devices, bcs passives and 1.26 V a 147.5 MHz reference never
locked. The search holds vctrl at the hold level, near vdd/2, and band 15
ran there at 4.769 GHz at 105 C and 4.762 GHz at -40 C (fitted sets of the
ss_hot_high and ss_cold_high crossings, from benches/vco.sp), 517 counts
against the target of 512. The controller chose band 15, whose miss is
above its bound of 4 counts, and ended in FAILED with cal_fail, although
band 15 reaches 4.72 GHz near vctrl 0.35 V. At -40 C the search was
repeated once before FAILED. At 153.75 MHz both crossings locked.

The cal_fail bracket had been computed from the tt, ss and ff sets alone.
The bcs passives and the 1.26 V supply lift the whole bank by about 180 MHz
against ss, and no run compared the bank at mid-rail with the channels at a
crossing. With the two crossing sets the bracket was empty (6.31 to 5.53
counts), because the nearest band missed by more than the least reach of a
chosen band. No bound in the controller could then accept these channels
and still refuse a band that cannot reach its target, so the bank had to
move.

A larger fixed tank capacitor alone could not do it. Band 15 at mid-rail
had to fall by 49 MHz at ss_hot_high, while band 0 at ff_hot_low could fall
by 52 MHz at most before it dropped below 4.92 GHz. A step of capacitance
moves the frequency as its cube, so band 0 moves 1.37 times as far as band
15 (a 10.5 um fixed capacitor moved them by 189 and 138 MHz), and band 0
would have ended near 4.90 GHz.

The bank was therefore widened and lowered together. Each bank capacitor
is 10 % longer (23 to 172 fF a side) and the fixed capacitor is 9.4 um
square (134 fF instead of 130 fF). The switches are unchanged. Variants of
1.06 to 1.10 times the bank and 9.4 to 9.6 um were run at band 15 and
band 0 on benches/vco.sp first, and the chosen pair leaves about two counts
at each end. The table below gives the bank at mid-rail and the bracket
before and after the change.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - band 15 at mid-rail, ss_hot_high
     - 4.769 GHz
     - 4.701 GHz
   * - band 15 at mid-rail, ss_cold_high
     - 4.762 GHz
     - 4.694 GHz
   * - band 0 at mid-rail, ff_hot_low
     - 4.972 GHz
     - 4.948 GHz
   * - cal_fail bracket over tt, ss, ff and both crossing sets
     - 6.31 to 5.53 counts
     - 3.51 to 5.60 counts

The logic bench runs the search and the lock on the ss_hot_high and
ss_cold_high sets at both reference ends, and the crossings run judges
band 15 and band 0 at mid-rail against 4.72 and 4.92 GHz. The range,
overlap and search-window rows hold in the blocks bench at tt, ss and ff,
and the range at every crossing (the datasheet's blocks and crossings
sections).

The larger bank capacitance costs the slow bands about 4 % of their tuning,
because they now run lower. Band 15 tunes 96.6 MHz at tt_wcs_low and
90.8 MHz at ff_hot_low against 100 MHz, where it lies below every channel.
It had tuned 100.4 MHz at tt_wcs_low, and any bank that brings band 15 down
to 4.72 GHz at ss_hot_high takes it about 50 MHz lower at tt_wcs_low, which
leaves about 98 MHz, so no bank that mends the search keeps that budget.
The top channels at tt_wcs_low now settle in band 4 near 0.6 V, where the
slope reads 250.7 MHz/V against 250 MHz/V. These stay on the open list.
