PWL points out of order were only a warning
===========================================

The first known-answer PWL for the PFD bench appended the 19 ns second
pulse after the fourth cycle's points at 22 ns. ngspice printed "voltage
source vup has non-increasing PWL time points" as a warning, ran on without
the pulse, and scripts/run_bench.py reported no failure, so the glitch
figure read 0 where 1 was intended.

The pulse is now placed between the third and fourth cycles, and every run
in tests/test_bench_measures.py fails on that warning.
