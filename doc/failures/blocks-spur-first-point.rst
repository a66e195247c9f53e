Spur run's first transient point at one vctrl start
===================================================

The blocks bench's spur run (benches/blocks/spur.sp) runs the PFD, pump and
filter in lock from vctrl preset at the corner's operating level. In the CI
run on commit 4425286 the planted pump-follower fault reran the blocks bench
at ss, and its first spur run stopped with "Timestep too small; initial
timepoint: trouble with node ibias". The bench failed instead of printing
the spur, so the fault counted as not caught and the sign-off failed.

Cause
-----

After the bank was widened, the operating level at ss moved to 0.5566 V.
With the fault in place the operating point under the deck's initial
conditions did not converge within ngspice's default 100 iterations at
that level. The same deck converged at 0.55 V and 0.57 V, and the
unfaulted deck converged at 0.5566 V.

Fix
---

The deck raises the operating-point limits to 1000 iterations
(``.option itl1=1000 itl2=1000``). On the failing deck, run by hand, the
first point then converged. On the unfaulted deck of the same run at ss
the vctrl trace moved by at most 0.3 uV. Raising the iteration limit of the
first point alone (itl1) did not converge, and ``noopiter`` converged but
moved the unfaulted trace by 1.5 uV, so neither was taken.
