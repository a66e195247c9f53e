Real-number loop slower than its budget
=======================================

The first complete model took 2.1 s of CPU for 1000 locked reference cycles
with the circuit-like parameter set, where the lock-time runs and the search
over every channel need well under a millisecond a cycle. Every step of the
filter updated the state twice (once at the step and once when the pump
answered with its new current), and each update retuned the VCO and the five
divider stages. The exact step was also recomputed, four exponentials each
time.

Profiling vvp showed most of the time in loads of real variables, which in
Icarus Verilog 13 go through its VPI layer (about 0.3 us each), so the cost
follows the number of real reads and process wake-ups rather than the
arithmetic.

The filter now advances at a step, lets the pump answer within the same time
step (a wait of #0), and replans once, so the VCO is retuned once a step. The
transition terms of the fixed step and of its half are computed once for
each hold state, and the pump skips its tables while both sides are off.
The same 1000 cycles take 1.0 s. Results did not move (a 60-cycle phase step
matched to the printed femtosecond).
