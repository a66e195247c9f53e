Slow tail after a large start error
===================================

The loop was first closed with behavioural blocks and a 1 ns start error. The
mean error over the last four of 40 cycles was 95 ps, as the linear loop
model predicts for the planned filter at 200 MHz/V: the zero at 0.77 MHz
leaves a tail that decays over about 30 reference cycles. With 0.8 ns it was
77 ps. When the behavioural pump was replaced by the transistor pump, the same
0.8 ns start left 116 ps. A start error of this size drives vctrl out of the
control window in the first cycles, because Icp times R is 4 V, and the pump
then delivers less than its 250 uA. The phase error lingers for more cycles,
more charge ends on C1, and the tail grows. The pump alone, driven with a
0.8 ns one-sided pulse and then with balanced pulses, showed no memory of the
pulse (under 1 fC a cycle after the third cycle), and its small-signal gain
was within 4 % of 250 uA.

The lock bench now places the reference's first edge 0.6 ns after the first
divided edge at the sources, about 0.7 ns at the PFD after the reference
buffer's delay, above the 0.6 ns that the row requires. The loop is
unchanged, and the behaviour after larger start errors is kept as a finding
in the design review table.
