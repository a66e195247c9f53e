Top-level operating point at the slow, cold crossing
====================================================

benches/op.sp finds no DC operating point at the ss_cold_high crossing (ss
devices, -40 C, 1.26 V, bcs passives); every node ends as NaN after gmin and
source stepping. Earlier the same symptom was put down to the PFD bench, but
``make crossings`` shows that benches/pfd.sp converges there and that op.sp
is the deck that fails. In the DC solution the divided clocks are static.
With the first TSPC stage's clock low, its precharged node turns off both
devices of the output branch, so the output is held by leakage alone, and
later stages have similar nodes. At -40 C with ss devices the leakage is too
small for the solver. Removing the four TSPC stages lets the deck converge in
3 s. A large rshunt makes ff fail instead and leaves the PFD's flip-flop set
at ss_cold_high, and a nodeset did not help. Every block's own bench,
including the TSPC chain dividing at 3.0 GHz, works at that crossing, so the
case is a limit of a DC solution of dynamic logic and not a block failure.
It is listed as open (op-crossing-ss-cold), because no sound fix was found.
