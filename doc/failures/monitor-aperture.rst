Activity monitor sampling its toggle at the toggle's edge in lock
=================================================================

The div_out activity monitor toggled a flop on every rising edge of div_out
and sampled it with a two-flop synchroniser on the rising edge of clk_ref.
Lock places div_out's rising edge on clk_ref's rising edge, so in lock every
sample of the toggle fell at the toggle's change. The logic bench's aperture
sweep did not show it, because it moves div_out by 50 ps every 8 windows.
On commit abfdaad it put 4,207 samples of the toggle in the 100 ps
aperture, while 16 alternating resolutions take about 2^16 samples on
average.

Cause
-----

A sample taken at the toggle's change resolves either way. When the
resolutions alternate with the toggle, the synchroniser's output stands
still and every change is hidden. After 16 such cycles the monitor raises
div_dead, and the sequencer leaves LOCKED with neither flags nor a bad count.
When div_dead is still high as the new search begins, the search ends at
once in FAILED with cal_fail. Otherwise the loop locks again and the fault
recurs.

The logic bench's aperture_hold cases hold div_out's rising edge 20 ps after
and 30 ps before clk_ref's rising edge for 1,500,000 reference cycles after
lock, at 147.5 and 153.75 MHz, with every synchroniser resolving at random
in a 100 ps aperture. On commit abfdaad, before the fix, all four failed
(``taskset -c 1 build/venv/bin/python benches/logic.py``, 4 failures of
185 cases, no other case failing).

.. list-table::
   :header-rows: 1

   * - Case
     - First loss of lock after lock (cycles)
     - cal_fail after lock (cycles)
   * - 147.50 MHz, 20 ps after (seed 3)
     - 31,480 (three losses in all)
     - 218,728
   * - 147.50 MHz, 30 ps before (seed 4)
     - 26,491
     - 26,492
   * - 153.75 MHz, 20 ps after (seed 5)
     - 158,274
     - 158,275
   * - 153.75 MHz, 30 ps before (seed 6)
     - 107,615 (two losses in all)
     - 152,960

The crossing's timing shows the same fault. flow/constraint.sdc calls the
two clocks asynchronous and cuts the hold check, but timed with div_out in
phase with clk_ref (flow/lock.sdc, 0.15 ns of uncertainty between the
clocks, 5 % derate), the routed layout of commit abfdaad (``make flow``,
then flow/lock_timing.tcl of commit f5bbc4b on its routed database and
OpenRCX parasitics) gave the monitor's first stage a hold slack of
-0.100 ns at the slow and -0.134 ns at the fast corner.

Fix
---

The toggle is launched on the falling edge of div_out, which lock places
half a divided cycle from clk_ref's rising edge. The TSPC chain's duty cycle
is 50.4 to 50.8 % over tt, ss, ff and the four crossings (benches/tspc_div2.sp,
schematic, ``make bench B=tspc_div2`` on commit f5bbc4b), so the change
lands about 3.3 ns from the sampling edge at 153.75 MHz.

Sampling on both clk_ref edges, as the reference watchdog does, was not
taken. With the toggle on div_out's rising edge, the rising-edge sampler
would still sit at the change in lock. With it on the falling edge, the
falling-edge sampler would sit there instead, since clk_ref and div_out are
both close to square. Either way one synchroniser would resolve at random on
every reference cycle for as long as the loop stays locked.

In SEARCH and VERIFY div_out runs free at the trial band's frequency. The
toggle stays in the aperture for 16 samples only when that frequency is
within about 0.1 % of the reference, and a false div_dead there sets
cal_fail. The fix leaves that exposure as it was. The aperture sweep moves
div_out over a whole period, so it passes the toggle through the monitor's
aperture too, and it now fails if it does not.

Other crossings sample at their launching edge in lock by design and were
left as they are: the rising counter's done toggle and the rising skip
toggle into their clk_ref synchronisers, and the reference watchdog's
toggle and the window enable into their falling-edge div_out synchronisers.
The controller section of the datasheet gives the reason each is safe.

Runs
----

On commit e33f560, ``taskset -c 0,1 build/venv/bin/python
benches/logic.py`` passed all 185 cases. Each aperture_hold case kept LOCKED
for 1,500,000 cycles with no lock_lost, no cal_fail and every whole count at
256, and its monitor synchroniser saw one sample in the aperture, at
start-up. ``taskset -c 0,1 make flow`` on the same commit routed the
controller with no violation and gave the monitor's first stage, with the
clocks in phase, the slacks below (routed layout, OpenRCX, 5 % derate).

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
   * - slow Liberty
     - 2.680 ns
     - 3.252 ns
   * - fast Liberty
     - 2.929 ns
     - 3.167 ns

The flow's own figures stayed positive: 0.607 and 1.324 ns of setup slack
and 0.177 and 0.0635 ns of hold slack at the slow and fast corners.
