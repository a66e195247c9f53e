vco running with filter and pump: capacitance on vctrl from a current step
* ----------------------------------------------------------------------------
* vctrl_cap.sp  Total capacitance on vctrl of the running VCO
* ----------------------------------------------------------------------------
* vctrl carries what it carries in the PLL: the varactors, the drawn C2 and
* R with C1, the pump (enabled, switches off) and the hold switch (open),
* with the 10 fF wire estimate. It starts at vstart; from tstep a current
* istep flows into it for tpulse. The charge through R is taken out in the
* analysis from v(vctrl) and v(xfilter.zero).
.include bias_gen.sp
.include charge_pump.sp
.include loop_filter.sp
.include vco_bias.sp
.include vco.sp
.include phase_gen.sp
.include serializer_load.sp

.param band   = 7
.param vstart = 0.6
.param istep  = 20u
.param tstep  = 3n
.param tpulse = 1n
.param tstop  = 5.5n
.csparam tstop_value = {tstop}

* ---- supplies and bias ------------------------------------------------------
vdd   vdd    0     {vdd}
ven   en_src 0     {vdd}
ren   en_src en    1k
iref  vdd    ibias 50u
rref  vdd    ibias 1meg
xbias ibias  en    i_cp i_vco i_div i_buf vdd 0 bias_gen

* ---- controller levels through 1 kOhm ---------------------------------------
vband0 bit0 0 {vdd*(band-2*floor(band/2))}
vband1 bit1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 bit2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 bit3 0 {vdd*floor(band/8)}
rband0 bit0 band0 1k
rband1 bit1 band1 1k
rband2 bit2 band2 1k
rband3 bit3 band3 1k
vhold  hold_src 0 0
rhold  hold_src hold 1k

* ---- pump idle in lock ------------------------------------------------------
vupb  up_low  0 0
vdnb  dn_high 0 {vdd}
xpump up_low dn_high up_low dn_high en i_cp vctrl vdd 0 charge_pump

* ---- filter, oscillator and phase generator ---------------------------------
xfilter vctrl hold vdd 0 loop_filter
xw_vctrl vctrl 0 cparasitic c=10f
xvbias  i_vco en tail_gate vdd 0 vco_bias
xvco    vctrl band0 band1 band2 band3 tail_gate outp outn vdd 0 vco
xphase  outp outn i_div i_buf clk_0 clk_90 clk_180 clk_270 tap vdd 0 phase_gen
xser0   clk_0   vdd 0 serializer_load
xser90  clk_90  vdd 0 serializer_load
xser180 clk_180 vdd 0 serializer_load
xser270 clk_270 vdd 0 serializer_load
xw_tap  tap 0 cparasitic c=13f
xw_outp outp 0 cparasitic c=8f
xw_outn outn 0 cparasitic c=8f

* ---- current step -----------------------------------------------------------
istep 0 vctrl pwl(0 0 {tstep} 0 {tstep+10p} {istep} {tstep+tpulse} {istep} {tstep+tpulse+10p} 0)

.ic v(vctrl)={vstart} v(xfilter.zero)={vstart} v(outp)={vdd/2+0.05} v(outn)={vdd/2-0.05}

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 2p $&tstop_value 0 4p
let vctrl_v = v(vctrl)
let zero_v  = v(xfilter.zero)
let vco_v   = v(outp) - v(outn)
wrdata vctrl_cap.txt vctrl_v zero_v vco_v
.endc
.end
