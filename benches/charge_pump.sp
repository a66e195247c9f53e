charge_pump testbench: currents over the control window and locked ripple
* ----------------------------------------------------------------------------
* charge_pump.sp  Pump currents, mismatch and locked vctrl ripple
* ----------------------------------------------------------------------------
.include bias_gen.sp
.include charge_pump.sp
.include loop_filter.sp

.param vout     = 0.6
.param tref     = 6.6667n
.param tpulse   = 200p
.param tedge    = 60p
.param varactor = 150f
.param held     = 1
.param locked   = 1

.option method=trap

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd  vdd 0      {vdd}
ven  en  0      {vdd}
Ren  en  enable 100
iref vdd ibias  50u
Rref vdd ibias  1meg

Xbias ibias enable icp_held icp_locked idiv ibuf vdd 0 bias_gen
* consumer diodes on the outputs not used here
XMdiv idiv idiv 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMbuf ibuf ibuf 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ----------------------------------------------------------------------------
* Pump held at vout
* ----------------------------------------------------------------------------
* Both off to 5 ns, up alone to 65 ns, dn alone to 125 ns, then both, with the
* pump disabled from 147 ns. Each current is read at the end of its window,
* after the bias has recovered from the idle side running dry, and the
* disabled current 100 ns on, once the source node has discharged.
vupa  upa_src 0 pwl(0 0 5n 0 5.06n {vdd*held} 65n {vdd*held} 65.06n 0 125n 0 125.06n {vdd*held})
vupna upa_neg 0 pwl(0 {vdd} 5n {vdd} 5.06n {vdd*(1-held)} 65n {vdd*(1-held)} 65.06n {vdd} 125n {vdd} 125.06n {vdd*(1-held)})
vdna  dna_src 0 pwl(0 0 65n 0 65.06n {vdd*held})
vdnna dna_neg 0 pwl(0 {vdd} 65n {vdd} 65.06n {vdd*(1-held)})
vena  ena_src 0 pwl(0 {vdd} 147n {vdd} 147.06n 0)
Rupa  upa_src upa_in  100
Rupna upa_neg upa_nin 100
Rdna  dna_src dna_in  100
Rdnna dna_neg dna_nin 100
Rena  ena_src ena     100
Xupa  upa   upa_nin vdd 0 sg13g2_inv_4
Xupba upa_b upa_in  vdd 0 sg13g2_inv_4
Xdna  dna   dna_nin vdd 0 sg13g2_inv_4
Xdnba dna_b dna_in  vdd 0 sg13g2_inv_4

Xpumpa upa upa_b dna dna_b ena icp_held outa vdd 0 charge_pump
Routa  outa outa_force 10
vouta  outa_force 0 dc {vout} ac 1

* ----------------------------------------------------------------------------
* Pump into the loop filter, locked
* ----------------------------------------------------------------------------
* up and dn rise together and stay high for the PFD reset time. Each
* complement has its own source and inverter, so the pairs are not skewed.
vupb  upb_src 0 pulse(0 {vdd*locked} 2n {tedge} {tedge} {tpulse-tedge} {tref})
vupnb upb_neg 0 pulse({vdd} {vdd*(1-locked)} 2n {tedge} {tedge} {tpulse-tedge} {tref})
vdnb  dnb_src 0 pulse(0 {vdd*locked} 2n {tedge} {tedge} {tpulse-tedge} {tref})
vdnnb dnb_neg 0 pulse({vdd} {vdd*(1-locked)} 2n {tedge} {tedge} {tpulse-tedge} {tref})
Rupb  upb_src upb_in  100
Rupnb upb_neg upb_nin 100
Rdnb  dnb_src dnb_in  100
Rdnnb dnb_neg dnb_nin 100
Xupb  upb   upb_nin vdd 0 sg13g2_inv_4
Xupbb upb_b upb_in  vdd 0 sg13g2_inv_4
Xdnb  dnb   dnb_nin vdd 0 sg13g2_inv_4
Xdnbb dnb_b dnb_in  vdd 0 sg13g2_inv_4

Xpumpb  upb   upb_b dnb dnb_b enable icp_locked vctrl vdd 0 charge_pump
vhold   hold  0     0
Xfilter vctrl hold  vdd 0 loop_filter
* VCO varactor estimate, the rest of the 0.54 pF C2
XCw vctrl 0 cparasitic c={varactor}
.ic v(vctrl)=0.6 v(xfilter.zero)=0.6

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
set width=160
set failures = 0

* output capacitance, switches open
op
ac lin 1 100meg 100meg
let cout_ff = imag(-i(vouta))/(2*pi*100e6)*1e15
print cout_ff

* currents over the control window
set worst = 0
alterparam locked = 0
foreach point 0.3 0.45 0.6 0.75 0.9
  alterparam vout = $point
  reset
  tran 50p 250n
  let iup = 1e99
  let idn = 1e99
  let ioff = 1e99
  let iboth = 1e99
  meas tran iup   avg i(vouta) from=50n  to=65n
  meas tran idn   avg i(vouta) from=110n to=125n
  meas tran iboth avg i(vouta) from=135n to=145n
  meas tran ioff  avg i(vouta) from=240n to=250n
  if iup > 1e90 or idn > 1e90 or iboth > 1e90 or ioff > 1e90
    set failures = 1
  else
    let i_up_ua = iup*1e6
    let i_dn_ua = -idn*1e6
    let i_both_ua = iboth*1e6
    let i_off_na = ioff*1e9
    let mismatch_pct = 200*(i_up_ua - i_dn_ua)/(i_up_ua + i_dn_ua)
    let size = abs(mismatch_pct)
    echo "vout = $point"
    print i_up_ua i_dn_ua mismatch_pct i_both_ua i_off_na
    if size > $worst
      set worst = "$&size"
    end
  end
end
echo "mismatch_worst_pct = $worst"

* locked vctrl, drift over cycles 4 to 24 and ripple in the last cycle
alterparam vout = 0.6
alterparam locked = 1
alterparam held = 0
reset
tran 20p 162n
let tref  = 6.6667e-9
let start = 2e-9 + 4*tref - 0.1e-9
let stop  = 2e-9 + 24*tref - 0.1e-9
let last  = stop - tref
let vstart = 1e99
let vstop  = 1e99
let vhigh  = 1e99
let vlow   = 1e99
meas tran vstart find v(vctrl) at=$&start
meas tran vstop  find v(vctrl) at=$&stop
meas tran vhigh  max  v(vctrl) from=$&last to=$&stop
meas tran vlow   min  v(vctrl) from=$&last to=$&stop
if vstart > 1e90 or vstop > 1e90 or vhigh > 1e90 or vlow > 1e90
  set failures = 1
else
  let vctrl_step_uv = (vstop - vstart)/20*1e6
  let net_charge_fc = vctrl_step_uv*1e-6*(12.9e-12 + 0.54e-12)*1e15
  let vctrl_ripple_mv = (vhigh - vlow)*1e3
  print vctrl_step_uv net_charge_fc vctrl_ripple_mv
end
echo "failures = $failures"
.endc
.end
