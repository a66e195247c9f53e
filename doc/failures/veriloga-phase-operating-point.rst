Verilog-A phase node without an operating point
===============================================

The first phase-domain VCO integrated its frequency on an internal node,
I(phase) <+ ddt(V(phase)) - f. In the operating point that ngspice solves
before a transient, ddt is zero and the node holds only a current source, so
the solution put the phase at 1e21 cycles (the current over gmin). An .ic on
the internal node (n1#phase) was not applied, and analysis("static") is false
in the transient's own operating point under OSDI, so neither could pin it.

The model now ties the node to zero while $abstime is zero, which holds only
in that operating point, and integrates from the first time step. It also
integrates only the drift from a nominal ramp, f_nominal times $abstime, so
the node stays within a few cycles and ngspice's relative tolerance on it
stays below a femtosecond of phase.
