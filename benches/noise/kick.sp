* vco kick testbench: charge kicks into the running VCO's tank nodes
* ----------------------------------------------------------------------------
* kick.sp  Charge kicks into the running VCO
* ----------------------------------------------------------------------------
.include vco_bias.sp
.include vco.sp
.include phase_gen.sp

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

* phase generator input and wire
* The serializer loads behind the phase buffers are left out, because the
* buffers isolate them from the tank and they cost a third of the run time.
Idiv  vdd_div i_div 50u
Ridiv vdd_div i_div 1meg
Ibuf  vdd_div i_buf 50u
Rbuf  vdd_div i_buf 1meg
Xdiv  outp outn i_div i_buf clk_0 clk_90 clk_180 clk_270 tap vdd_div 0 phase_gen
XCtap tap 0 cparasitic c=13f
XCwp  outp 0 cparasitic c=5f
XCwn  outn 0 cparasitic c=5f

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
