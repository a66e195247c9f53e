Phase step started off the asked error
======================================

The first phase-step run asked for a 0.6 ns start and measured 599.6 ps at
the first reference edge, and a start with vctrl 20 mV above the C1 plate
measured 798.6 ps for 800 ps. The start phase had been set from the VCO
frequency at the initial vctrl, as if that frequency held until the first
divided edge.

It does not. The first reference edge comes first and opens a UP pulse that
speeds the VCO up before its first divided edge, and C2 shares its charge
with C1 through R from time 0 whenever the two start apart.

phase_step now corrects the start phase from one-cycle runs of the same
compiled model until the first error is within 0.01 ps of the one asked, at
most six runs, and raises otherwise. Starts of 0.5 to 0.8 ns took two runs
and a 3 ns start took four. The error array still reports the first cycle as
measured.
