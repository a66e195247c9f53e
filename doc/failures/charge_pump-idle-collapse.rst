Charge pump bias upset by one-sided pumping
===========================================

The first current run read 246 uA up at out = 0.6 V and a mismatch of -6.5 %
at 0.9 V, although the DC operating point gave 253 uA and -2 %. While only one
switch pair is on, the idle current flows into the dummy node, and the
follower OTAs (25 uA tails) could not hold it. The dummy, then 0.5 pF, ran to
the rail in about 2 ns. The idle cascode and mirror fell into triode, and the
charge taken by their gates pulled i_cp down by 80 mV and ngate by 34 mV. The
source mirror, fed from the same nodes, took some 20 ns to recover.

The dummy capacitor is now 2 pF and each OTA tail 50 uA, so one-sided pulses
of a few ns (the locked loop and small phase steps) no longer collapse the
idle side. Longer pulses during acquisition still do. The testbench reads
each current at the end of a 60 ns window, after the bias has recovered.
