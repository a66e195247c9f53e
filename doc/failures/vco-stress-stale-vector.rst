VCO stress loop measured the previous node again
================================================

benches/vco.sp measured every varactor gate and bank switch through one
vector, stress, made again for each node. In tests/test_bench_measures.py
the VCO was replaced by PWL sources, and gate2n was left out. The let for
gate2n failed, stress still held gate2p's waveform, and the bench printed
stress_varactor_v = 0.45 for a worst gate of 0.55 V. Only the Error line
that ngspice printed for the failed let made the run fail.

Each node now has a vector of its own name (stress_gate2n, stress_bank3n),
so a missing node fails its own measurement and the bench stops with its
own Error line before printing any stress figure.
