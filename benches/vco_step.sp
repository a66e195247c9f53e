* vco step testbench: vco_bias and vco through a step of vctrl
* ----------------------------------------------------------------------------
* vco_step.sp  Tuning step of vctrl, stepped and held runs
* ----------------------------------------------------------------------------
.include bias_gen.sp
.include vco_bias.sp
.include vco.sp
.include cml_div2.sp

.param band  = 7
.param vctrl = 0.6
.param vstep = 0.05
.param tstep = 8n
.param tstop = 150n
.csparam tstop = {tstop}

.options method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Every block has a source of its own, so that the tail current is read from
* the core supply alone. The power counts the core and vco_bias, and leaves out
* the bias generator, which sources the 50 uA into vco_bias, and the divider.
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

Vctl  vctrl_src 0 pwl(0 {vctrl} {tstep} {vctrl} {tstep+20p} {vctrl+vstep})
Rctl  vctrl_src vctrl 1k

* The loop filter puts the rest of C2 (0.54 pF less the 0.24 pF of the
* varactors) on vctrl, which holds down the ripple at twice the frequency.
XC2   vctrl 0 cap_cmim w=14u l=14u

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xgen  ibias en i_cp i_vco i_div i_buf vdd_gen 0 bias_gen
Xbias i_vco en tail_gate vdd_bias 0 vco_bias
Xvco  vctrl band0 band1 band2 band3 tail_gate outp outn vdd_core 0 vco

* pump and phase path references
* i_cp goes into a unit of the pump's input mirror and i_buf into the diodes of
* the two phase paths, as in the PLL.
XMcp  i_cp  i_cp  0 0 sg13_lv_nmos w=10u l=1u   ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMbi  i_buf i_buf 0 0 sg13_lv_nmos w=2u  l=0.5u ng=1
XMbq  i_buf i_buf 0 0 sg13_lv_nmos w=2u  l=0.5u ng=1

* divider load and wire
* The drawn divider, extracted alone, is the VCO's load. The buffers, taps
* and serializer inputs behind it took three quarters of the run time, so
* each divider output carries their input pairs and its channel trunk as one
* capacitance: 6 fF of trunk (the phase generator's extraction less the
* divider's own) and about 6 fF of two input gates whose sources follow.
Xdiv  outp outn i_p i_n q_p q_n i_div vdd_div 0 cml_div2
XCip  i_p 0 cparasitic c=12f
XCin  i_n 0 cparasitic c=12f
XCqp  q_p 0 cparasitic c=12f
XCqn  q_n 0 cparasitic c=12f

* wires as estimated at the top level
XCwp  outp 0 cparasitic c=8f
XCwn  outn 0 cparasitic c=8f
XCwt  tail_gate 0 cparasitic c=5f

* kick
.ic v(outp)=0.6405 v(outn)=0.6395

* ----------------------------------------------------------------------------
* Stepped and held runs
* ----------------------------------------------------------------------------
* The run is repeated with vctrl held, so that the start-up drift of the bias
* levels, common to both runs, cancels cycle by cycle. Periods are read to
* 10 fs at 150 ns, so the times are written with 12 digits.
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12

* stepped run
save v(outp) v(outn)
tran 4p $&tstop 0 4p
wrdata stepped.txt v(outp) v(outn)

* held run
* reset clears the list of saved vectors, so it is given again.
alterparam vstep = 0
reset
save v(outp) v(outn)
tran 4p $&tstop 0 4p
wrdata held.txt v(outp) v(outn)
.endc
.end
