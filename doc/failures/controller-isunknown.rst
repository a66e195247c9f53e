Unknown outputs reported on known values
========================================

The first run of the logic testbench reported an unknown output at every
reference edge, from the first cycle on, while the same message printed every
output as 0 or 1. The check was written as $isunknown of the concatenation of
the outputs.

Icarus Verilog 13 returns 1 for $isunknown of a concatenation even when every
bit is known. It gives the right answer for a single variable. A three-line
module with a known 13-bit concatenation shows it.

The testbench now counts unknown bits one at a time (a bit that is neither
1'b0 nor 1'b1), and the reset test counts them the same way.
