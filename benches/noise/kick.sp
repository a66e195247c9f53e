* vco kick testbench: charge kicks into the running VCO's tank nodes
* ----------------------------------------------------------------------------
* kick.sp  Charge kicks into the running VCO
* ----------------------------------------------------------------------------
.include bias_gen.sp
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
* The power counts the core and vco_bias, as in the VCO testbench.
Vcore vdd_core 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vgen  vdd_gen  0 {vdd}
Vdiv  vdd_div  0 {vdd}

* reference current
Iref  vdd_gen ibias 50u
Rref  vdd_gen ibias 1meg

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
Xgen  ibias en i_cp i_vco i_div i_buf vdd_gen 0 bias_gen

* Vgate offsets the tail gate from the filter's output to read the frequency
* gain from the gate. It is 0 V in every other run.
Xbias i_vco en bias_gate vdd_bias 0 vco_bias
Vgate tail_gate bias_gate {gate_offset}
Xvco  vctrl band0 band1 band2 band3 tail_gate outp outn vdd_core 0 vco

* pump and phase path references, as in the VCO testbench
XMcp  i_cp  i_cp  0 0 sg13_lv_nmos w=10u l=1u   ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMbi  i_buf i_buf 0 0 sg13_lv_nmos w=2u  l=0.5u ng=1
XMbq  i_buf i_buf 0 0 sg13_lv_nmos w=2u  l=0.5u ng=1

* divider load and wire, as in the VCO testbench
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
