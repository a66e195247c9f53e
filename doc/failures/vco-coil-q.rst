Coil Q twice its target
=======================

The first AC run of the coil model printed a Q of 19.5 at 4.8 GHz. The
series resistance of 2.6 Ohm had been derived from a reactance of 30 Ohm,
which is that of 1 nH. With the full 2 nH (60 Ohm) the series resistance is
4.9 Ohm, and the model now gives a Q of 11 with its shunt branches in place.
