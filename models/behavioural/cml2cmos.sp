* ----------------------------------------------------------------------------
* cml2cmos.sp  Behavioural phase buffer for loop bring-up
* ----------------------------------------------------------------------------
.subckt cml2cmos ip in i_buf op vdd vss
bsq  sq vss v = 0.6*(1+tanh(20*(v(ip)-v(in))))
rsq  sq op 100
.ends cml2cmos
