* loop settle: transistor PFD, pump and filter around the Verilog-A VCO and divider
* ----------------------------------------------------------------------------
* settle.sp  Settling run with the fitted phase-domain VCO and divider
* ----------------------------------------------------------------------------
* benches/loop.py appends the .model card of vco_divider, fitted at the
* corner, and the control section that loads the compiled model. The blocks
* and wire loads are those of circuits/pll.sp without the oscillator, the CML
* divider, the phase buffers and the TSPC chain. div_out starts in phase with
* the reference, the pump is enabled 1.5 ns after the first reference edge,
* and after nfirst pulses the reference continues tstep later, which makes div
* lead by the start error. The cycles before that let the pump settle after
* its enable, as it has in a running loop.

.param fref    = 150e6
.param tref    = {1/fref}
.param tedge   = 150p
.param tfirst  = 3n
.param nfirst  = 1000
.param tstep   = 0
.param tenable = 1
.param tstop   = 20n
.param vstart  = 0.6

* ---- supplies and bias ----------------------------------------------------
vdd     vdd 0 {vdd}
vss     vss 0 0
iibias  vdd ibias 50u
ribias  vdd ibias 1meg

* ---- reference: 50 ohm source, 150 ps edges, one phase step ---------------
vrefa   ref_a 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref} {nfirst})
vrefb   ref_src ref_a pulse(0 {vdd} {tfirst+nfirst*tref+tstep} {tedge} {tedge} {tref/2-tedge} {tref})
rref    ref_src ref_in 50
cpad    ref_in 0 150f

* ---- controller levels through 1 kOhm -------------------------------------
ven     en_src 0 {vdd}
ren     en_src en 1k
vpump   pump_src 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
rpump   pump_src pump_en 1k
vhold   hold_src 0 0
rhold   hold_src hold 1k

* ---- reference and phase detection ----------------------------------------
xref    ref_in clk_ref vdd vss                  ref_buffer
xpfd    clk_ref div_out up dn upb dnb vdd vss    pfd
xwindow up dn clk_ref flag vdd vss               window_detector

* ---- bias, pump and filter ------------------------------------------------
xbias   ibias en i_cp i_vco i_div i_buf vdd vss  bias_gen
xpump   up upb dn dnb pump_en i_cp vctrl vdd vss charge_pump
xfilter vctrl hold vdd vss                       loop_filter

* ---- bias consumers -------------------------------------------------------
* The oscillator's own bias block stays. The divider and buffer lines end in
* diodes, as in the pump's testbench.
xvbias  i_vco en tail_gate vdd vss               vco_bias
xmdiv   i_div i_div vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmbuf   i_buf i_buf vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ---- fitted VCO and divide-by-32 ------------------------------------------
nvco    vctrl div_out vdd vss vco_band

* ---- wire loads of the top level and the controller's inputs --------------
xw_vctrl vctrl vss   cparasitic c=10f
xw_div   div_out vss cparasitic c=10f
xw_ref   clk_ref vss cparasitic c=20f
xw_up    up vss      cparasitic c=3f
xw_dn    dn vss      cparasitic c=3f
xw_upb   upb vss     cparasitic c=3f
xw_dnb   dnb vss     cparasitic c=3f
xw_tail  tail_gate vss cparasitic c=5f
cdiv     div_out 0 5f
cflag    flag 0 5f

* ---- preset loop state ----------------------------------------------------
.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}

.option method=trap
.tran 10p {tstop} 0 50p
.save v(clk_ref) v(div_out) v(flag) v(vctrl) v(xfilter.zero) v(vdd) i(vdd) v(up) v(dn)
.end
