* ----------------------------------------------------------------------------
* phase_tap.sp  Behavioural tap inverter for loop bring-up
* ----------------------------------------------------------------------------
.subckt phase_tap in out vdd vss
bsq  sq vss v = 0.6*(1-tanh(20*(v(in)-0.6)))
rsq  sq out 100
.ends phase_tap
