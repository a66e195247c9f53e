* ----------------------------------------------------------------------------
* charge_pump.sp  Behavioural 250 uA pump for loop bring-up
* ----------------------------------------------------------------------------
.subckt charge_pump up upb dn dnb en i_cp out vdd vss
bup  vdd out i = 250u*0.5*(1+tanh(30*(v(up)-0.6)))*0.5*(1+tanh(30*(v(en)-0.6)))
bdn  out vss i = 250u*0.5*(1+tanh(30*(v(dn)-0.6)))*0.5*(1+tanh(30*(v(en)-0.6)))
.ends charge_pump
