dividers, buffers and detector: edge slews and levels from the VCO and the reference to the PFD
* ----------------------------------------------------------------------------
* edges.sp  Clock and reference edges driven as in the PLL
* ----------------------------------------------------------------------------
* A sine of the VCO's swing through 300 Ohm a side drives the schematic phase
* generator as placed in the PLL, with the serializer loads, the tap's wire and
* the four TSPC stages into the PFD. The reference comes through 50 Ohm and
* the pad capacitance into the reference buffer, which drives the PFD and the
* window detector as in the PLL, and the PFD drives the pump. The noise bench
* reads each stage's slew and the levels at its crossing from this run and
* freezes the stages in copies of this deck.
.include phase_gen.sp
.include tspc_div2.sp
.include serializer_load.sp
.include bias_gen.sp
.include ref_buffer.sp
.include pfd.sp
.include window_detector.sp
.include charge_pump.sp
.include loop_filter.sp

.param fvco      = 4.8g
.param amplitude = 0.6
.param common    = 0.6
.param cycles    = 100
.param fref      = 150meg
.param tedge     = 150p
.param tstart    = 0.3n
.param pulse     = 0
.csparam tstop_value = {cycles/fvco}
.csparam tstep_value = {1/(80*fvco)}

* ---- supplies and bias ------------------------------------------------------
vdd   vdd     0 {vdd}
vser  vdd_ser 0 {vdd}
ven   en_src 0     {vdd}
ren   en_src en    1k
iref  vdd    ibias 50u
rref  vdd    ibias 1meg
xbias ibias  en    i_cp i_vco i_div i_buf vdd 0 bias_gen
xmvco i_vco i_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ---- oscillator -------------------------------------------------------------
vtankp tank_p 0 sin({common} {amplitude} {fvco} 0 0 0)
vtankn tank_n 0 sin({common} {amplitude} {fvco} 0 0 180)
rtankp tank_p vco_p 300
rtankn tank_n vco_n 300
xw_vcop vco_p 0 cparasitic c=8f
xw_vcon vco_n 0 cparasitic c=8f

* ---- reference --------------------------------------------------------------
* The two sources are in series and one of them is flat in each run: pulse=0
* gives a full-swing sine, pulse=1 a pulse with tedge edges. Both rise through
* vdd/2 at tstart and every reference period after it.
vsine  ref_src  ref_step sin(0 {(1-pulse)*vdd/2} {fref} {tstart} 0 0)
vpulse ref_step 0        pulse({(1-pulse)*vdd/2} {(1-pulse)*vdd/2+pulse*vdd} {tstart-tedge/2} {tedge} {tedge}
+                        {0.5/fref-tedge} {1/fref})
rsrc   ref_src  ref_in   50
cpad   ref_in   0        150f

* ---- phase generator, loads and chain ---------------------------------------
xphase  vco_p vco_n i_div i_buf clk_0 clk_90 clk_180 clk_270 tap vdd 0 phase_gen
xser0   clk_0   vdd_ser 0 serializer_load
xser90  clk_90  vdd_ser 0 serializer_load
xser180 clk_180 vdd_ser 0 serializer_load
xser270 clk_270 vdd_ser 0 serializer_load
xw_tap  tap 0 cparasitic c=5f
xdiv1   tap  div2 div2b  vdd 0 tspc_div2
xdiv2   div2 div4 div4b  vdd 0 tspc_div2
xdiv3   div4 div8 div8b  vdd 0 tspc_div2
xdiv4   div8 div_out div16b vdd 0 tspc_div2
xw_div  div_out 0 cparasitic c=10f

* ---- reference buffer, detector and pump ------------------------------------
xref    ref_in clk_ref vdd 0                 ref_buffer
xpfd    clk_ref div_out up dn upb dnb vdd 0  pfd
xwindow up dn clk_ref flag vdd 0             window_detector
xpump   up upb dn dnb en i_cp vctrl vdd 0    charge_pump
xfilter vctrl hold vdd 0                     loop_filter
vhold   hold_src 0 {vdd}
rhold   hold_src hold 1k
cflag   flag 0 5f
xw_ref  clk_ref 0 cparasitic c=20f
xw_vctrl vctrl 0  cparasitic c=10f
xw_up   up  0     cparasitic c=3f
xw_dn   dn  0     cparasitic c=3f
xw_upb  upb 0     cparasitic c=3f
xw_dnb  dnb 0     cparasitic c=3f

* The divider starts from a set state, since the symmetric one is metastable.
.ic v(xphase.i_p)=1.1 v(xphase.i_n)=0.8

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran $&tstep_value $&tstop_value 0 $&tstep_value
let i_v = v(xphase.i_p) - v(xphase.i_n)
let i_p_v = v(xphase.i_p)
let i_n_v = v(xphase.i_n)
let q_p_v = v(xphase.q_p)
let q_n_v = v(xphase.q_n)
let ckp_v = v(xphase.xcml.ckp)
let ckn_v = v(xphase.xcml.ckn)
let cn_v = v(xphase.xpathi.cn)
let a1_v = v(xphase.xpathi.a1)
let a2_v = v(xphase.xpathi.a2)
let clk_v = v(clk_0)
let tap_v = v(tap)
let div2_v = v(div2)
let div4_v = v(div4)
let div8_v = v(div8)
let div16_v = v(div_out)
wrdata edges.txt i_v i_p_v i_n_v q_p_v q_n_v ckp_v ckn_v cn_v a1_v a2_v clk_v tap_v div2_v div4_v div8_v div16_v
+ v(xdiv1.a) v(xdiv1.b) v(xdiv1.q) v(xdiv2.a) v(xdiv2.b) v(xdiv2.q)
+ v(xdiv3.a) v(xdiv3.b) v(xdiv3.q) v(xdiv4.a) v(xdiv4.b) v(xdiv4.q)
+ v(ref_in) v(xref.mid) v(clk_ref)
+ v(xpfd.xref_ff.clkneg) v(xpfd.xref_ff.clkpos) v(xpfd.xref_ff.net4) v(xpfd.xref_ff.net5) v(xpfd.xref_ff.net2)
+ v(xpfd.up_qn)
+ v(xpfd.xdiv_ff.clkneg) v(xpfd.xdiv_ff.clkpos) v(xpfd.xdiv_ff.net4) v(xpfd.xdiv_ff.net5) v(xpfd.xdiv_ff.net2)
+ v(xpfd.dn_qn)
.endc
.end
