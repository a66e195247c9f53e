pfd testbench
* ----------------------------------------------------------------------------
* pfd.sp  PFD pulse widths and reset delay versus skew
* ----------------------------------------------------------------------------
* div is ref delayed by skew, so a positive skew lets ref lead and widens up.
* The window detector and the charge pump are the real loads, and the power
* printed is the whole supply, pump current and bias included.

.include pfd.sp
.include window_detector.sp

.param skew=0
.param period=6.6667n

* ---- supply and clocks ------------------------------------------------------
vdd vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p {period/2-50p} {period})
vdiv div_source 0 pulse(0 {vdd} {2n+skew} 60p 60p {period/2-60p} {period})
rref ref_source ref 100
rdiv div_source div 100

* ---- detector and window detector ------------------------------------------
xpfd    ref div up dn upb dnb vdd 0 pfd
xwindow up dn ref flag vdd 0 window_detector

* ---- charge pump load -------------------------------------------------------
* The pump's 32 um switch gates are the load on up, upb, dn and dnb. It is
* biased from bias_gen and drives the loop filter held at vdd/2.
.include charge_pump.sp
.include loop_filter.sp
.include bias_gen.sp
ven     en_source 0 {vdd}
ren     en_source en 100
ibias   vdd ibias 50u
rbias   vdd ibias 1meg
xbias   ibias en i_cp i_vco i_div i_buf vdd 0 bias_gen
xm_vco  i_vco i_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xm_div  i_div i_div 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xm_buf  i_buf i_buf 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpump   up upb dn dnb en i_cp vctrl vdd 0 charge_pump
vhold   hold_source 0 {vdd}
rhold   hold_source hold 100
xfilter vctrl hold vdd 0 loop_filter
xw_up   up  0 cparasitic c=5f
xw_upb  upb 0 cparasitic c=5f
xw_dn   dn  0 cparasitic c=5f
xw_dnb  dnb 0 cparasitic c=5f

.option method=trap

.control
let skews = vector(5)
let skews[0] = -1e-9
let skews[1] = -0.2e-9
let skews[2] = 0
let skews[3] = 0.2e-9
let skews[4] = 1e-9
set labels = ( m1000 m200 0 p200 p1000 )
set failures = 0
set position = 0

* ---- one run a skew, third cycle measured ----------------------------------
* Results are kept in variables, because every reset opens a new plot.
foreach label $labels
  let skew_value = skews[$position]
  alterparam skew = $&skew_value
  reset
  tran 5p 24n 0 10p
  let half = 0.5*v(vdd)[0]

  let w_up = -1
  let w_dn = -1
  meas tran w_up trig v(up) val=$&half rise=1 td=13n targ v(up) val=$&half fall=1 td=13n
  meas tran w_dn trig v(dn) val=$&half rise=1 td=13n targ v(dn) val=$&half fall=1 td=13n
  if w_up < 0 or w_dn < 0
    echo "pfd_measure_failed_skew_$label = 1"
    let count = $failures + 1
    set failures = "$&count"
  end
  let up_ps = w_up*1e12
  let dn_ps = w_dn*1e12
  let net_ps = (w_up-w_dn)*1e12
  echo "up_width_ps_skew_$label = $&up_ps"
  echo "dn_width_ps_skew_$label = $&dn_ps"
  echo "net_pulse_ps_skew_$label = $&net_ps"

  * complement alignment and power at zero skew
  if skew_value = 0
    let narrower = up_ps
    if dn_ps < up_ps
      let narrower = dn_ps
    end
    set reset_delay = "$&narrower"

    let up_rise = -1
    let up_fall = -1
    let dn_rise = -1
    let dn_fall = -1
    meas tran up_rise trig v(up) val=$&half rise=1 td=13n targ v(upb) val=$&half fall=1 td=13n
    meas tran up_fall trig v(up) val=$&half fall=1 td=13n targ v(upb) val=$&half rise=1 td=13n
    meas tran dn_rise trig v(dn) val=$&half rise=1 td=13n targ v(dnb) val=$&half fall=1 td=13n
    meas tran dn_fall trig v(dn) val=$&half fall=1 td=13n targ v(dnb) val=$&half rise=1 td=13n
    if up_rise < -0.5 or up_fall < -0.5 or dn_rise < -0.5 or dn_fall < -0.5
      echo "pfd_measure_failed_alignment = 1"
    end
    let up_rise_ps = up_rise*1e12
    let up_fall_ps = up_fall*1e12
    let dn_rise_ps = dn_rise*1e12
    let dn_fall_ps = dn_fall*1e12
    echo "up_upb_skew_rise_ps = $&up_rise_ps"
    echo "up_upb_skew_fall_ps = $&up_fall_ps"
    echo "dn_dnb_skew_rise_ps = $&dn_rise_ps"
    echo "dn_dnb_skew_fall_ps = $&dn_fall_ps"

    * no second pulse may follow the reset
    let up_after = 2
    let dn_after = 2
    meas tran up_after max v(up) from=16.8n to=21.8n
    meas tran dn_after max v(dn) from=16.8n to=21.8n
    if up_after > 1.5 or dn_after > 1.5
      echo "pfd_measure_failed_glitch = 1"
    end
    let glitch = 0
    if up_after > half or dn_after > half
      let glitch = 1
    end
    echo "pfd_glitch_after_reset = $&glitch"

    let supply_current = 1
    meas tran supply_current avg i(vdd) from=8.6667n to=22n
    if supply_current > 0
      echo "pfd_measure_failed_power = 1"
    end
    let power = -supply_current*v(vdd)[0]*1e6
    set power_uw = "$&power"
  end
  let next = $position + 1
  set position = "$&next"
end

* ---- summary ----------------------------------------------------------------
echo "reset_delay_ps = $reset_delay"
echo "supply_power_uw = $power_uw"
echo "pfd_failures = $failures"
.endc
.end
