PFD pulse collapsed at the slow corner
======================================

With the blanking delay made of gates and a small RC stage, the narrower
pulse was 209 ps at tt, 279 ps at ss and 157 ps at ff, a spread wider than
the 150 to 250 ps window. A kit delay cell was then put between Q_N and the
output gate and the RC stage lengthened, so that gate delay would cancel in
part. With sg13g2_dlygate4sd2_1 the cancellation was too strong. With a
14 kOhm resistor tt still gave 160 ps, but at ss no pulse came out at all,
which is a dead zone. With the shorter sg13g2_dlygate4sd1_1 and 11 kOhm the
three corners gave 183 to 249 ps on the 5 fF load estimate, but 0.5 kOhm
less already left 104 ps with slow transistors at -40 C.

On the charge pump's real load the same scheme again lost the pulse at ss
and zero skew. The delay cell was removed and the blanking delay is now
gates and a short RC stage, which is free of this cliff but spreads as gate
delay does.
