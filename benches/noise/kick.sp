* vco kick testbench: charge kicks into the running VCO's tank nodes
* ----------------------------------------------------------------------------
* kick.sp  Charge kicks into the running VCO
* ----------------------------------------------------------------------------
.include vco_bias.sp
.include vco.sp
.include cml_div2.sp

.param band        = 9
.param vctrl       = 0.567
.param gate_offset = 0
.param tstop       = 20n
.param tstep       = 1p
.csparam tstop = {tstop}
.csparam tstep = {tstep}

.options method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vcore vdd_core 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vdiv  vdd_div  0 {vdd}

* bias current
Ivco  vdd_bias i_vco 50u
Rivco vdd_bias i_vco 1meg

* enable
Ven   en_src 0 {vdd}
Ren   en_src en 1k

* ----------------------------------------------------------------------------
* Control inputs
* ----------------------------------------------------------------------------
Vband0 bit0 0 {vdd*(band-2*floor(band/2))}
Vband1 bit1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 bit2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband3 bit3 0 {vdd*floor(band/8)}
Rband0 bit0 band0 1k
Rband1 bit1 band1 1k
Rband2 bit2 band2 1k
Rband3 bit3 band3 1k
Vctl   vctrl_src 0 {vctrl}
Rctl   vctrl_src vctrl 1k
XC2    vctrl 0 cap_cmim w=14u l=14u

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* Vgate offsets the tail gate from the filter's output to read the frequency
* gain from the gate. It is 0 V in every other run.
Xbias i_vco en bias_gate vdd_bias 0 vco_bias
Vgate tail_gate bias_gate {gate_offset}
Xvco  vctrl band0 band1 band2 band3 tail_gate outp outn vdd_core 0 vco

* divider load and wire, as in the VCO testbench
Idiv  vdd_div i_div 50u
Ridiv vdd_div i_div 1meg
Xdiv  outp outn i_p i_n q_p q_n i_div vdd_div 0 cml_div2
XCip  i_p 0 cparasitic c=12f
XCin  i_n 0 cparasitic c=12f
XCqp  q_p 0 cparasitic c=12f
XCqn  q_n 0 cparasitic c=12f
XCwp  outp 0 cparasitic c=8f
XCwn  outn 0 cparasitic c=8f
XCwt  tail_gate 0 cparasitic c=5f

* start
.ic v(outp)=0.6405 v(outn)=0.6395

.control
save v(outp) v(outn) v(xvco.tail) i(vcore) i(vbias)
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
set numdgt = 12
wrdata waves.txt v(outp) v(outn) v(xvco.tail) i(vcore) i(vbias)
.endc
.end
