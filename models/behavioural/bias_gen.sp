* ----------------------------------------------------------------------------
* bias_gen.sp  Behavioural bias outputs for loop bring-up
* ----------------------------------------------------------------------------
.subckt bias_gen ibias en i_cp i_vco i_div i_buf vdd vss
rin  ibias vss 10k
r1   i_cp vss 10k
r2   i_vco vss 10k
r3   i_div vss 10k
r4   i_buf vss 10k
.ends bias_gen
