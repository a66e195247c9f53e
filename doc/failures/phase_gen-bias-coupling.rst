Buffer bias line disturbed by the divider outputs
=================================================

The first complete phase generator layout read 0.93 degrees of quadrature
error in the phases bench at tt (extracted cell, matched devices) against
0.06 for the schematic. clk_90 came early and clk_270 late by about 0.86
degrees, while clk_0 and clk_180 kept their places. Removing the coupling
capacitors of i_buf from the extracted netlist brought the error back to
0.16 degrees, and removing only those between i_buf and the four divider
outputs to 0.10.

The i_buf trunk of each side ran 0.8 um beside the trunk of the complement
output, so it took 1.23 fF from in and qn but 0.68 fF from ip and qp. The
gate line of the four buffer tails is a high-impedance node shared by every
buffer, and a differential part of the divider outputs on it moves the
edges of all four buffers at a time that favours one phase pair.

The i_buf trunk now runs behind a vss shield on Metal3, and the near trunk
has a vss guard of its own at the same spacing, so both output trunks see
the same neighbours. The i_buf line under the divider moved from Metal4 to
Metal2, because on Metal4 it coupled 0.31 fF to ckp and 0.17 fF to ckn
through the divider's long clock rows, which alone cost 0.12 degrees at ss.
The extracted couplings are now within 0.01 fF between the true and
complement outputs and between ckp and ckn, and the bench reads 0.04
degrees at tt, 0.14 at ss and 0.08 at ff.
