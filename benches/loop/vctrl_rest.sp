pump and filter on vctrl: what the settling run keeps on transistors
* ----------------------------------------------------------------------------
* vctrl_rest.sp  Capacitance on vctrl without the oscillator
* ----------------------------------------------------------------------------
* vctrl carries the drawn C2 and R with C1, the pump (enabled, switches
* off), the hold switch (open) and the 10 fF wire estimate, as in the
* settling run. The total on the running VCO less this is the varactors'
* share, which the Verilog-A VCO puts on vctrl.
.include bias_gen.sp
.include charge_pump.sp
.include loop_filter.sp

.param vstart = 0.6

* ---- supplies and bias ------------------------------------------------------
vdd   vdd    0     {vdd}
ven   en_src 0     {vdd}
ren   en_src en    1k
iref  vdd    ibias 50u
rref  vdd    ibias 1meg
xbias ibias  en    i_cp i_vco i_div i_buf vdd 0 bias_gen
xmvco i_vco i_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmdiv i_div i_div 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmbuf i_buf i_buf 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vhold hold_src 0 0
rhold hold_src hold 1k

* ---- pump idle in lock ------------------------------------------------------
vupb  up_low  0 0
vdnb  dn_high 0 {vdd}
xpump up_low dn_high up_low dn_high en i_cp vctrl vdd 0 charge_pump

* ---- filter and wire --------------------------------------------------------
xfilter  vctrl hold vdd 0 loop_filter
xw_vctrl vctrl 0 cparasitic c=10f

* The AC current enters vctrl. The 100 MOhm path sets the operating point
* against the off switches' leakage and is 0.04 % of C1's admittance at 300 kHz.
iforce  0   vctrl dc 0 ac 1
vlevel  level 0   {vstart}
rdc     level vctrl 100meg

.control
set wr_singlescale
set wr_vecnames
op
ac dec 10 300k 30meg
let vctrl_re = real(v(vctrl))
let vctrl_im = imag(v(vctrl))
let zero_re  = real(v(xfilter.zero))
let zero_im  = imag(v(xfilter.zero))
wrdata vctrl_rest.txt vctrl_re vctrl_im zero_re zero_im
.endc
.end
