* ----------------------------------------------------------------------------
* ref_buffer.sp  Behavioural reference squarer for loop bring-up
* ----------------------------------------------------------------------------
.subckt ref_buffer in out vdd vss
bsq  sq vss v = 0.6*(1+tanh(20*(v(in)-0.6)))
rsq  sq out 100
cout out vss 20f
.ends ref_buffer
