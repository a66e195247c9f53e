Window bench read a missing pulse from the next cycle
=====================================================

The window detector bench takes its threshold from the widths of UP and DN
in the last clear and the first flagged cycle of each staircase, each width
searched from 3.2 ns before that cycle's reference edge. In
tests/test_bench_measures.py the detector pair was replaced by PWL sources,
and the pulses of the first flagged cycle of the ref-leading staircase were
left out. The bench printed threshold_ref_lead_ns = 0.48 where the known
waveform gives 0.4704, and reported no failure, because the search went on
into the next cycle.

The generated bench now measures when each pulse falls and counts a failure
unless it falls before the next cycle's search begins. The missing pulses
then leave both thresholds out and print an Error line. The figures of the
real circuit at tt did not change.
