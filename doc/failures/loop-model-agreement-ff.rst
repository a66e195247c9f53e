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

Open. The fitted VCO models (SystemVerilog and Verilog-A) need the tuning
lag, as a fraction of vctrl's change that reaches the frequency at once and
a time constant for the rest, fitted from a vctrl step in the VCO testbench.
