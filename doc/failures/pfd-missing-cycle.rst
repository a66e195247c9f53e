PFD bench read a missing pulse from the next cycle
==================================================

benches/pfd.sp measures the third cycle by searching every edge from 13 ns.
In tests/test_bench_measures.py the detector was replaced by PWL sources
with a pulse in each of four cycles, and the third-cycle pulses of up and upb
were left out at +1 ns of skew. The bench printed every figure and
up_width_ps_skew_p1000 = 1150, the width of the fourth cycle's pulse, with
no error. When a second up pulse was placed at 19 ns instead, its 200 ps
were read as the third cycle's width.

The rising edge found after 13 ns need not belong to the third cycle, and
the fourth reference edge, at 22 ns, falls inside the 24 ns run.

The bench now also measures when up and dn fall after 13 ns and counts a
width measurement as failed unless both fall within one period of 13 ns, so
the missing pulse prints an Error line and leaves the summary figures out.
The figures of the real circuit at tt did not change.
