* vco bias noise testbench: tail gate noise of vco_bias at its operating point
* ----------------------------------------------------------------------------
* bias.sp  Tail gate noise of the bias chain and the tail device
* ----------------------------------------------------------------------------
* selvedge/isf.py adds two copies of the VCO's tail device: one loads the
* filter's output as the tail does, and one sits alone between DC sources so
* that its own noise can be referred to its gate. The bias generator feeds
* vco_bias, so the tail gate carries its mirrors' noise as well as the filter's.
.include bias_gen.sp
.include vco_bias.sp

* KLU breaks .noise, so this deck selects the Sparse solver.
.options sparse

.param vtail  = 0.1
.param f_low  = 1k
.param f_high = 100k
.param f_far  = 10meg
.csparam f_low  = {f_low}
.csparam f_high = {f_high}
.csparam f_far  = {f_far}

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
Vbias vdd_bias 0 dc {vdd} ac 1
Iref  vdd_bias ibias 50u
Rref  vdd_bias ibias 1meg
Ven   en_src 0 {vdd}
Ren   en_src en 1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xgen  ibias en i_cp i_vco i_div i_buf vdd_bias 0 bias_gen
Xbias i_vco en tail_gate vdd_bias 0 vco_bias
Vload d_load 0 {vtail}

* pump, divider and phase path references, as in the PLL
XMcp  i_cp  i_cp  0 0 sg13_lv_nmos w=10u l=1u   ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMdiv i_div i_div 0 0 sg13_lv_nmos w=3u  l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMbi  i_buf i_buf 0 0 sg13_lv_nmos w=2u  l=0.5u  ng=1
XMbq  i_buf i_buf 0 0 sg13_lv_nmos w=2u  l=0.5u  ng=1

* tail device alone
Vd_copy d_copy 0 {vtail}
Vg_copy g_copy 0 dc 0.5 ac 1
Hcopy   o_copy 0 Vd_copy 1

.control
op
let gate_v = v(tail_gate)
alter vg_copy = $&gate_v
echo "tail_gate_v = $&gate_v"
op
let copy_gate_v = v(g_copy)
let copy_ids = i(vd_copy)
echo "copy_gate_v = $&copy_gate_v"
echo "copy_drain_a = $&copy_ids"
destroy all

noise v(tail_gate) vbias lin 2 $&f_low $&f_high
setplot noise1
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
echo "gate_low = $&low"
echo "gate_high = $&high"
destroy all

* above the filter's pole
noise v(tail_gate) vbias lin 2 $&f_high $&f_far
setplot noise1
let far = onoise_spectrum[1]^2
echo "gate_far = $&far"
destroy all

* Referred to Vg_copy, the copy's drain noise reads as its gate noise.
noise v(o_copy) vg_copy lin 2 $&f_low $&f_high
setplot noise1
let low = inoise_spectrum[0]^2
let high = inoise_spectrum[1]^2
echo "tail_low = $&low"
echo "tail_high = $&high"
.endc
.end
