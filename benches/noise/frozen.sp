* vco frozen-point testbench: core devices held at one instant of the cycle
* ----------------------------------------------------------------------------
* frozen.sp  Core devices between DC sources for .noise
* ----------------------------------------------------------------------------
* selvedge/isf.py adds each core device of the VCO netlist with a drain
* source of its own and a 1 Ohm readout of that source's current, and steps
* the sources through the points of one cycle.

* KLU returns wrong noise densities, so this deck keeps the Sparse solver.
.options sparse

.param vg_outp = 0.6
.param vg_outn = 0.6
.param vtail   = 0.1

* ----------------------------------------------------------------------------
* Held nodes
* ----------------------------------------------------------------------------
Vg_outp g_outp 0 {vg_outp}
Vg_outn g_outn 0 {vg_outn}
Vtail   tail   0 {vtail}
Vsupply vdd    0 {vdd}
.end
