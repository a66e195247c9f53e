dividers and buffers: edge slews and levels from the VCO to div_out
* ----------------------------------------------------------------------------
* edges.sp  Phase generator and TSPC chain driven at the VCO's swing
* ----------------------------------------------------------------------------
* A sine of the VCO's swing through 300 Ohm a side drives the schematic phase
* generator as placed in the PLL, with the serializer loads, the tap's wire and
* the four TSPC stages into a PFD flip-flop. The noise bench reads each
* stage's slew from this run and freezes the stages at their threshold in
* copies of this deck.
.include phase_gen.sp
.include tspc_div2.sp
.include serializer_load.sp
.include bias_gen.sp

.param fvco      = 4.8g
.param amplitude = 0.6
.param common    = 0.6
.param cycles    = 100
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
xmcp  i_cp  i_cp  0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmvco i_vco i_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ---- oscillator -------------------------------------------------------------
vtankp tank_p 0 sin({common} {amplitude} {fvco} 0 0 0)
vtankn tank_n 0 sin({common} {amplitude} {fvco} 0 0 180)
rtankp tank_p vco_p 300
rtankn tank_n vco_n 300
xw_vcop vco_p 0 cparasitic c=8f
xw_vcon vco_n 0 cparasitic c=8f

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
xpfd    pfd_q pfd_qb div_out pfd_qb vdd vdd 0 sg13g2_dfrbp_1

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
.endc
.end
