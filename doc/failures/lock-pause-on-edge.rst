Lock run paused on a divided edge
=================================

To drop the lock bench's pre-run, which ran the first 24 ns of the lock
run a second time only to find the divided edges, the lock run was made
one ngspice run in pipe mode (selvedge.spice.Session) that pauses, reads
div_out, sets the reference and the pump's enable with ``alter`` and goes
on.

The first version paused on the edges themselves, with ``stop when
v(div_out) > vdd/2`` and ``stop when v(div_out) < vdd/2`` in turn, so that
the reference could start right after the first two edges one period
apart. At tt it paused at 14.67 ns and ran on. At ff the third pause, just
after the first divided edge at 0.67 ns, left ngspice unable to go on:
"Timestep too small; time = 6.75893e-10, timestep = 5e-24: trouble with
node hold" (``signoff sim signoff/pll.toml lock --corner ff``, schematic
with the extracted phase generator). A pause there falls in the middle of a
fast edge of the divider chain, while the oscillator is still starting, and
the integration could not restart from it.

The run now pauses by time only: first at 9 ns, then 0.3 ns after the
period that follows the last divided edge seen, so that it never stops on a
divided edge, and it takes the first two edges one period apart that end
after 12 ns, when the oscillator has started. The first counted edge then
lands within a few picoseconds of where the pre-run put it (the next edge,
extrapolated by one period).
