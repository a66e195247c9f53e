Reference watchdog and a dwelling div_out edge
==============================================

The reference watchdog first sampled the reference toggle with one
two-flop synchroniser on the rising edge of div_out. The logic bench's
aperture sweep, which moves div_out over a whole reference period with the
synchronisers resolving at random inside a 100 ps aperture, fired the
watchdog 14 times in one sweep with the reference running.

Cause
-----

When a div_out edge dwells at the toggle's edge for many cycles, as it does
during the sweep and can in the search with the VCO free near 32 times the
reference, every sample falls in the aperture. Resolutions that happen to
alternate with the toggle hide every change, and 8 divided cycles without a
change are soon reached.

Fix
---

The toggle is sampled on both edges of div_out by two synchronisers, and a
change seen by either clears the count. The falling edge is half a divided
cycle from the rising one, so at most one of them can dwell at the toggle's
edge. ref_lost is still cleared only by a change seen on the rising edge,
which keeps the margin of the release (section 8.4 of the datasheet). In the
sign-off run both aperture sweeps, at 147.5 and 153.75 MHz, put 8408 samples
of the watchdog's synchronisers inside the aperture and the watchdog never
fired.
