Fitted loop faster than the transistors at the fast corner
==========================================================

The loop bench compares the fitted SystemVerilog loop with the whole
transistor loop after a 0.6 ns reference step, started from the state the
transistor run had just before it (vctrl, C1 plate, VCO frequency, error).
At ff (1.26 V, -40 C, band 7) the model's error fell from -402 ps to -41 ps
in 12 cycles and the transistors' only to -121 ps, a largest difference of
23 % of the step against the 20 % row. At tt the same comparison gave 13.6 %,
and at ss 11.6 % in a run with the flag check set aside (the window detector
fails there, see loop-window-detector-ss). The model against the Verilog-A
settling run from 3 ns, which uses the same fitted VCO curve with the
transistor PFD, pump and filter, agreed within 1.8 % at the three corners,
so the pump and filter models are not the cause.

In the transistor run the VCO's frequency, taken over whole periods between
the pump pulses, did not follow the fitted curve of the VCO testbench with a
constant offset. When the lagging cycles pushed vctrl from 0.48 to 0.82 V
the frequency rose 84 % of what the curve gives, and after the step, with
vctrl back near 0.51 V, it sat 3.5 MHz above the curve and came back toward
it over some 40 ns. A 50 mV step of vctrl in the VCO testbench at ff gave at
once 93 % of the curve's change. The varactor gates, biased through 31 kOhm
and coupled to the tank by 490 fF, follow a fast change of vctrl in part and
recover over some 17 ns (31 kOhm times about 0.55 pF), which fits what was
seen, but they were not simulated alone.

Attempts, each a whole ff run of benches/loop.py:

1. As built: 22.9 %.
2. The VCO's tail gate preset to the level a 120 ns run of the oscillator
   settles on, because its 80 ns filter otherwise lets the frequency drift
   by 7.4 MHz during the run: 23.7 %. The drift was not the cause, and the
   preset was dropped to keep the bench's time.

3. The VCO's lag removed in the circuit, as below: 15.3 %.

A vctrl step of 50 mV in the VCO testbench (then ``make bench B=vco CORNER=ff
PARAMS="vstep=0.05 tstop=150n"``, now ``make vco-step``, schematic) measures the lag: the share of the settled change
that reaches the frequency at once, and the time constant of the rest. As
built, 75 % came at once at ff and 88 % at tt and ss, and the rest followed
over 16 to 32 ns. Two paths were found. The varactor gates follow a step of
vctrl through their coupling capacitors and return through their 31 kOhm
bias resistors, and the tail's gate filter (14.8 kOhm, 5.4 pF) turns the
change of gate current that a new swing draws into a slow change of tail
current.

The slice-2 gate resistors are now 4 kOhm and the slice-1 ones 10 kOhm, fed
from a bias string of eight times the current, a 2 pF capacitor holds the
tail node against the swing at twice the frequency, and the gate filter is
3.7 kOhm with 21.6 pF. The rest of a step now settles in 2.8 to 5.1 ns, and
97 to 98 % of it is reached 10 ns after the step (tt, ss and ff at 0.6 V,
ff also at 0.45 V). The whole ff run of benches/loop.py then gave 15.3 %
against the transistors and 2.0 % against the Verilog-A settling run.

The lower resistors load the tank a little, and the VCO sweeps were rerun at
the three corners and the four crossings (``make vco-sweep``, ``make
vco-crossings``, schematic). Coverage, overlap and the varactor stress inside
the control window still meet their budgets, and a closed bank switch still
sees up to 1.30 V, as before. The largest settled KVCO of the ss sweep, the
slope between the sweep points either side of the settled vctrl, rose from
240 to 253 MHz/V, above the plan's 250 MHz/V. The blocks bench's slope of the
fitted curve at the settled points gives 206 to 248 MHz/V at ss
(``benches/blocks.py --corner ss``, schematic), with a bandwidth of 4.22 to
5.04 MHz and a phase margin of 56.8 deg. The tail power at ff rose from 3.12
to 3.29 mW.
