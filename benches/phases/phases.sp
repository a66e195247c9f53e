phases: transistor VCO, bias and phase generator at one end of the tuning range
* ----------------------------------------------------------------------------
* phases.sp  Four clock phases behind the transistor VCO
* ----------------------------------------------------------------------------
* benches/phases.py adds the corner, the cells, the kick of the divider and
* the transient, and reads the waveforms it writes.

.param band   = 15
.param vctrl  = 0.3

* The divider's set state is a small difference about its outputs' rest level.
* A full 0.3 V step leaves each buffer's coupling capacitor charged for one
* state and costs about 2 ns more of settling.
.param divider_rest = {vdd-0.08}
.param divider_kick = 20m

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The phase generator, the serializer loads, the TSPC stage and the threshold
* copy each have a source of their own, so the phase generator's power is read
* from vphase alone.
vdd       vdd       0 {vdd}
vphase    vdd_phase 0 {vdd}
vser      vdd_ser   0 {vdd}
vchain    vdd_chain 0 {vdd}
vthr      vdd_thr   0 {vdd}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
iref      vdd ibias dc 50u
rref      vdd ibias 1meg
ven       en_src 0 {vdd}
ren       en_src en 1k
xbias     ibias en i_cp i_vco i_div i_buf vdd 0 bias_gen
xmcp      i_cp i_cp 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ pump mirror input

* ----------------------------------------------------------------------------
* Controller levels through 1 kOhm
* ----------------------------------------------------------------------------
vband0    bit0 0 {vdd*(band-2*floor(band/2))}
vband1    bit1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2    bit2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3    bit3 0 {vdd*floor(band/8)}
rband0    bit0 band0 1k
rband1    bit1 band1 1k
rband2    bit2 band2 1k
rband3    bit3 band3 1k
vctl      vctrl_src 0 {vctrl}
rctl      vctrl_src vctrl 1k

* rest of the loop filter's C2 beside the varactors
xc2       vctrl 0 cap_cmim w=14u l=14u

* ----------------------------------------------------------------------------
* VCO
* ----------------------------------------------------------------------------
xvbias    i_vco en tail_gate vdd 0 vco_bias
xvco      vctrl band0 band1 band2 band3 tail_gate vco_p vco_n vdd 0 vco
xw_vcop   vco_p 0 cparasitic c=8f
xw_vcon   vco_n 0 cparasitic c=8f

* ----------------------------------------------------------------------------
* Phase generator and its loads
* ----------------------------------------------------------------------------
xphase    vco_p vco_n i_div i_buf clk_0 clk_90 clk_180 clk_270 tap vdd_phase 0 phase_gen
xser0     clk_0   vdd_ser 0 serializer_load
xser90    clk_90  vdd_ser 0 serializer_load
xser180   clk_180 vdd_ser 0 serializer_load
xser270   clk_270 vdd_ser 0 serializer_load
xw_tap    tap 0 cparasitic c=5f
xdiv1     tap div2 div2b vdd_chain 0 tspc_div2

* ----------------------------------------------------------------------------
* Serializer threshold
* ----------------------------------------------------------------------------
* A spare serializer input with its inverter's output tied back to its input
* sits at the switching threshold.
xthr      threshold vdd_thr 0 serializer_load
rthr      threshold xthr.out 1

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
.ic v(vco_p)={vdd/2+0.5m} v(vco_n)={vdd/2-0.5m}

.option method=trap
.end
