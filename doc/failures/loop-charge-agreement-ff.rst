Operating point from the VCO testbench, and the loop bench's charge check
=========================================================================

To cut the search of the lock and loop benches, the held and preset runs of
the whole loop were replaced by the VCO testbench's prediction, corrected
by loop runs with the pump off until the loop's divided frequency was
within a set share of 150 MHz, the last run serving as the pre-run. With the
testbench's tank wires at the top level's 8 fF, the prediction came within
1.1 MHz of the loop at ff, and one 24 ns loop run replaced three runs of 64
ns in all.

At ff the lock bench then ended with a mean error of 87.2 ps over the last
four cycles, against 80.7 ps from the old preset, because a preset 1.1 MHz
low adds a slow tail through C1. The loop bench stopped on its own check
that the pump switches' charge matches the charge the filter takes in: the
first cycle after the reference step differed by 15.05 % of the largest
judged cycle against the 15 % bound, with the share of the preset at
5e-4 and at 1e-4 alike (presets 0.6283 and 0.6348 V).

The old search, rerun at ff on the landed code, reads 15.00 % in that cycle
(pump -86.30 fC, filter -72.59 fC, preset 0.6361 V), so the check passes
there by less than 0.01 %. The filter's charge lags the pump's by a few
cycles after each change of pulse size (it reads 13.7 fC less in the step
cycle and up to 1.8 fC more ten cycles later), which suggests a part of the
capacitance on vctrl that follows with a few ns of delay, such as the
varactor gates behind their bias resistors, while the check takes one
capacitance measured with a 1 ns step.

The search was restored as it was. The check's margin at ff is an open item
(loop-charge-agreement-ff), because any change that moves the loop's preset
by a millivolt can stop the loop bench there.

Later the lock bench, which has no such check, took its search slope from
the VCO testbench and dropped its preset run; the loop bench kept both loop
runs. With source stepping at once on the whole loop's decks, the check
read 14.96 % at ff in the 2-core CI run on commit fbdd3e6.
