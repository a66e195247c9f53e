PFD complements left both pump switches off
===========================================

The pump steers each current between two switches, so on every edge the
switch that turns on must conduct before its partner turns off. For the
PMOS source pair this means that up and upb are never high together, and for
the NMOS sink pair that dn and dnb are never low together. The PFD bench
reads each gap at vdd/2 as the time from the switch turning on to its
partner turning off, negative when both are off.

The PFD with edges matched by a pass gate gave -14.8 ps on the up falling
edge and -3.5 ps on the dn rising edge at tt, and -18 ps and -9 ps at ss.
The pass gate passed falling edges faster than the inverter beside it, and
nothing made the pairs overlap on purpose.

Two cross-coupled stages were tried first. With NOR and NAND gates as the
output drivers the gated edge came too late and at tt the pulse was lost at
zero skew, a dead zone. With a small cross-coupled pair ahead of two
inverters the gaps were 48 to 112 ps, so up and dn at the detector outputs
differed by 97 to 187 ps at zero skew, and ref to up grew by 145 ps.

The pass gate NMOS was narrowed to 0.55 um so that both complement paths
match within a few ps, and the drivers were skewed instead: fall-first
(4.8 um NMOS, 7.2 um PMOS) on the up pair and rise-first (3.3 um NMOS,
9.3 um PMOS) on the dn pair. Every gap is now at least 7.5 ps over the
skews of the bench (run ``make bench B=pfd`` at tt, ss and ff, schematic).
