NMOS pair noise read against one node
=====================================

Each core device's noise was first weighted by the ISF of the tank node that
its drain feeds. The NMOS pair's sources sit on the tail node, which moves
with the oscillation, so a drain noise current leaves the tank at outp or
outn and returns through the tail. The ISF run now also gives the tail
node's sensitivity from a steady injection (0.23, flat over the cycle), and
the budget weights each NMOS device by the difference of its drain and
source sensitivities. The NMOS terms fell by 5 to 10 dB and the jitter at tt
moved from 0.526 to 0.524 ps.
