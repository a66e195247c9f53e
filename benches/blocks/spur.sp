pfd, pump and filter in lock: vctrl ripple at the reference
* ----------------------------------------------------------------------------
* spur.sp  Locked vctrl ripple from the PFD's pulses into pump and filter
* ----------------------------------------------------------------------------
* ref and div arrive through 100 Ohm with 50 ps edges, div later by skew, so
* the PFD gives the short up and dn pulses of lock. The skew of lock is the
* one that leaves no net charge a cycle. The window detector loads up and
* dn, and the pump, biased from bias_gen, drives the filter from vctrl. The
* VCO's share of the capacitance on vctrl, cvaractor, is the capacitance
* measured on the running VCO less what this deck already has on the node,
* which the AC run finds first. A later run at the same point passes that
* node capacitance as cnode and skips the AC run.
.include pfd.sp
.include window_detector.sp
.include bias_gen.sp
.include charge_pump.sp
.include loop_filter.sp

.param fref      = 150meg
.param vstart    = 0.6
.param ctotal    = 0.54p
.param cvaractor = 0
.param cycles    = 12
.param skew      = 0
.param cnode     = 0
.csparam ctotal_value = {ctotal}
.csparam cnode_value  = {cnode}
.csparam tstop_value  = {2n+cycles/fref}

* ---- supply, bias and enable ------------------------------------------------
vdd   vdd    0     {vdd}
ven   en_src 0     {vdd}
ren   en_src en    100
iref  vdd    ibias 50u
rref  vdd    ibias 1meg
xbias ibias  en    i_cp i_vco i_div i_buf vdd 0 bias_gen
xmvco i_vco i_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmdiv i_div i_div 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmbuf i_buf i_buf 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ---- reference and divided clocks, together ---------------------------------
vref  ref_src 0 pulse(0 {vdd} 2n 50p 50p {0.5/fref-50p} {1/fref})
vdiv  div_src 0 pulse(0 {vdd} {2n+skew} 50p 50p {0.5/fref-50p} {1/fref})
rrefin ref_src ref 100
rdivin div_src div 100
xw_ref ref 0 cparasitic c=20f
xw_div div 0 cparasitic c=10f

* ---- detector, pump and filter ----------------------------------------------
xpfd    ref div up dn upb dnb vdd 0 pfd
xwindow up dn ref flag vdd 0 window_detector
xflag   flag_b flag vdd 0 sg13g2_inv_1
xpump   up upb dn dnb en i_cp vctrl vdd 0 charge_pump
vhold   hold_src 0 0
rhold   hold_src hold 1k
xfilter vctrl hold vdd 0 loop_filter
xw_vctrl vctrl 0 cparasitic c=10f
xw_up   up  0 cparasitic c=3f
xw_dn   dn  0 cparasitic c=3f
xw_upb  upb 0 cparasitic c=3f
xw_dnb  dnb 0 cparasitic c=3f
xvar    vctrl 0 cparasitic c={cvaractor}

* The AC current finds the capacitance on vctrl; the 1 GOhm path sets the
* operating point for it and carries under 1 nA in the transient.
iac   0     vctrl dc 0 ac 1
vset  set   0     {vstart}
rset  set   vctrl 1g

.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}

.option method=trap

* The default 100 iterations of the operating point left the transient's
* first point unsolved at some vctrl starts, so the limits are raised.
.option itl1=1000 itl2=1000
.control
set wr_singlescale
set wr_vecnames

* node capacitance without the VCO, at 1 GHz where R and C1 carry little
if cnode_value > 0
  let node_f = cnode_value
else
  ac lin 1 1g 1g
  let node_f = imag(1/v(vctrl))/(2*pi*1e9)
end
let share = ctotal_value - node_f
echo "node_capacitance_f = $&node_f"
echo "vco_share_f = $&share"
if share < 0
  echo "Error: the node already carries more than the measured total"
  quit 1
end
alterparam cvaractor = $&share
reset

tran 5p $&tstop_value 0 20p
let vctrl_v = v(vctrl)
let zero_v = v(xfilter.zero)
let ref_v = v(ref)
wrdata spur.txt vctrl_v zero_v ref_v
.endc
.end
