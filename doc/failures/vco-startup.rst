VCO did not start with all bank bits set
========================================

With a 6 um NMOS pair and a 12 um PMOS pair, the first tuning runs started
at band 0 but not at band 15, where the differential swing stayed at 2 mV.
At 1.2 V the gate-source voltages of the lv devices leave almost no room for
the tail: at 1.1 mA each, a 20 um NMOS needs 0.70 V and a 40 um PMOS 0.69 V.
The stack therefore rested at 0.26 mA with the tail in triode, and the pairs
had too little transconductance for the lossier tank with the whole bank
switched in. The pairs were widened to 40 um (NMOS) and 120 um (PMOS), which
raised the resting current and the gain, and their capacitance let the
fixed tank capacitor shrink from 340 fF to 158 fF. Every band now starts within about 1 ns of a
1 mV kick.
