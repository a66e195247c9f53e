A lost reference edge chose a wrong band
========================================

The first build of the verifying window voided a count window after two
quiet divided cycles counted on the rising edge of div_out alone. Runs of
the logic testbench's glitch scenario outside the bench (21 reference
frequencies from 147.6 to 153.7 MHz, the tt, ss and ff models, a gap of 1, 3
or 7 periods or a double edge 0.2 ns apart in each window of one search, 1260
searches) voided every window with a gap of 3 or 7 periods and none with a
gap of one period or a double edge. 16 searches ended on a band more than
one count farther from the target than the nearest, 13 after a gap of one
period and 3 after a double edge. One of them is the logic bench's case
ss.glitch.window1.gap1, where band 8 counted 515 against 513.35 and the
choice went to band 9.

Cause
-----

A gap of one period leaves 1.84 to 2.26 divided cycles between two changes
of the reference toggle. Seen on whole divided cycles this is one quiet
cycle, as a running reference also gives, so the window stood with a count
2 high (2 low after a double edge). When that window was the candidate not
chosen, the verifying window counted the other band, which agreed with its
own count from the search.

Fix
---

Each toggle change is seen by the rising-edge and by the falling-edge
synchroniser, half a divided cycle apart, and a skip is now signalled after
two quiet half cycles in a row, which is no change for two divided cycles
measured to half a cycle. By the sampling arithmetic a running reference
gives such a run only with div_out above about 1.45 times the reference, and
the bands keep it within 0.92 to 1.13 times. A double edge usually does,
because one of the two synchronisers sees its two close toggle changes
cancel. In the same 1260 searches the windows with a gap of one period were
void in 313 of 315 and those with a double edge in 309 of 315, and every
search ended on the nearest band. The logic bench's 181 cases pass.
