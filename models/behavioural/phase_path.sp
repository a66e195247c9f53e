* ----------------------------------------------------------------------------
* phase_path.sp  Behavioural differential phase path for loop bring-up
* ----------------------------------------------------------------------------
.subckt phase_path ip in i_buf op on vdd vss
bsqp  sqp vss v = 0.6*(1+tanh(20*(v(ip)-v(in))))
bsqn  sqn vss v = 0.6*(1-tanh(20*(v(ip)-v(in))))
rsqp  sqp op 100
rsqn  sqn on 100
.ends phase_path
