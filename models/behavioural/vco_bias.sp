* ----------------------------------------------------------------------------
* vco_bias.sp  Behavioural tail gate for loop bring-up
* ----------------------------------------------------------------------------
.subckt vco_bias i_vco en tail_gate vdd vss
r1   tail_gate vss 10k
.ends vco_bias
