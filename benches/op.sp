* op: whole PLL operating point, bias currents of every consumer
* ----------------------------------------------------------------------------
* op.sp  Top-level operating point with bias currents
* ----------------------------------------------------------------------------
.include ref_buffer.sp
.include pfd.sp
.include window_detector.sp
.include bias_gen.sp
.include charge_pump.sp
.include loop_filter.sp
.include vco_bias.sp
.include vco.sp
.include phase_gen.sp
.include tspc_div2.sp
.include pll.sp

* ---- supplies, bias and controller levels ---------------------------------
vdd     vdd 0 {vdd}
vss     vss 0 0
iibias  vdd ibias 50u
ribias  vdd ibias 1meg
rref    0 ref_in 50
vb3     b3 0 {vdd}
rb0     0 band0 1k
rb1     0 band1 1k
rb2     0 band2 1k
rb3     b3 band3 1k
ven     en_src 0 {vdd}
ren     en_src en 1k
rhold   0 hold 1k

* ---- macro, outputs loaded by kit cell inputs -----------------------------
xpll    vdd vss ref_in ibias clk_0 clk_90 clk_180 clk_270
+       clk_ref div_out flag band0 band1 band2 band3 en en hold pll
xl0     l0 clk_0 vdd vss   sg13g2_inv_4
xl90    l90 clk_90 vdd vss  sg13g2_inv_4
xl180   l180 clk_180 vdd vss sg13g2_inv_4
xl270   l270 clk_270 vdd vss sg13g2_inv_4
.ic v(xpll.vctrl)=0.6 v(xpll.xfilter.zero)=0.6

* Direct Newton and both gmin stepping methods fail here, and source
* stepping finds the point. Going to source stepping at once printed the
* same currents to seven digits at tt, within 0.07 % at ss (ngspice's own
* relative tolerance is 0.1 %), in 2.6 s instead of 12.2 s at tt.
.option gminsteps=0 noopiter

.control
op
* bias_gen outputs
let bias_cp_ua  = @n.xpll.xbias.xmcp.nsg13_lv_pmos[ids]*1e6
let bias_vco_ua = @n.xpll.xbias.xmvco.nsg13_lv_pmos[ids]*1e6
let bias_div_ua = @n.xpll.xbias.xmdiv.nsg13_lv_pmos[ids]*1e6
let bias_buf_ua = @n.xpll.xbias.xmbuf.nsg13_lv_pmos[ids]*1e6
* consumers
let pump_up_ua  = @n.xpll.xpump.xmp2.nsg13_lv_pmos[ids]*1e6
let pump_dn_ua  = @n.xpll.xpump.xmn2.nsg13_lv_nmos[ids]*1e6
let vco_tail_ma = @n.xpll.xvco.xmtail.nsg13_lv_nmos[ids]*1e3
let div_tail_ua = (@n.xpll.xphase.xcml.xm1.nsg13_lv_nmos[ids]+@n.xpll.xphase.xcml.xm2.nsg13_lv_nmos[ids]+@n.xpll.xphase.xcml.xm7.nsg13_lv_nmos[ids]+@n.xpll.xphase.xcml.xm8.nsg13_lv_nmos[ids])*1e6
let buf_tail_ua = (@n.xpll.xphase.xpathi.xmt.nsg13_lv_nmos[ids]+@n.xpll.xphase.xpathq.xmt.nsg13_lv_nmos[ids])*1e6/2
let supply_ma   = -i(vdd)*1e3
print bias_cp_ua bias_vco_ua bias_div_ua bias_buf_ua
print pump_up_ua pump_dn_ua vco_tail_ma div_tail_ua buf_tail_ua supply_ma
.endc
.end
