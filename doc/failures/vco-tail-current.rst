Tail current below its budget
=============================

In the first transients, with a 44:1 mirror (88 um tail) and the tank not
yet sized, the oscillating VCO drew 1.1 to 1.3 mA instead of 2.0 to 2.5 mA.
With the tank near 5 GHz, a 176 um tail and 30 um and 80 um pairs it still
drew only 1.75 to 1.93 mA. The tank is voltage-limited: the outputs already
swing from rail to rail (1.2 V peak to peak), the tail node settles at 60
to 90 mV, and the tail device sits in triode, so its current is set by its
on-resistance and the pairs rather than by the mirror ratio. The tail was
widened to 240 um (120 times the bias diode) and the pairs to 40 um and
120 um. The tail current is now 2.1 to 2.4 mA over every band and the
control window at tt, and 2.25 mA at 4.8 GHz. It follows process and supply
more closely than a saturated mirror would: 1.7 to 2.0 mA at ss and 2.7 to
2.9 mA at ff.
