PFD minimum pulse too wide
==========================

The first PFD reset both kit flip-flops from a NAND of the buffered outputs
through two inverters. At tt and zero skew the narrower pulse was 490 ps wide,
about twice the 150 to 250 ps allowed. Taking the NAND from Q and dropping the
inverters still left 350 ps, because sg13g2_dfrbp_1 needs about 240 ps from
RESET_B to Q while its clock is high (the reset has to pass the master latch).

The outputs are now blanked instead of waiting for Q. A C-element on both Q_N
outputs rises when both flip-flops are set and falls only when both are
clear. It drives RESET_B through an inverter and, through an rppd and
cap_cmim delay, gates Q_N into the output stages. The held reset also removes
the race in which the faster flip-flop could release RESET_B before the
slower one had cleared.
