pfd testbench
* ----------------------------------------------------------------------------
* pfd.sp  PFD pulse widths, delay and complement gaps versus skew
* ----------------------------------------------------------------------------
* div is ref delayed by skew, so a positive skew lets ref lead and widens up.
* The window detector and the charge pump are the real loads, and the power
* printed is the whole supply, pump current and bias included. skew_count
* runs the middle 1, 3 or 5 of the skews; the pair gaps, which are the worst
* over every skew, are printed only when all five ran.

.include pfd.sp
.include window_detector.sp

.param skew=0
.param period=6.6667n
.param skew_count=5
.csparam skew_count={skew_count}

* ---- supply and clocks ------------------------------------------------------
vdd vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p {period/2-50p} {period})
vdiv div_source 0 pulse(0 {vdd} {2n+skew} 60p 60p {period/2-60p} {period})
rref ref_source ref 100
rdiv div_source div 100

* ---- device under test ------------------------------------------------------
xpfd    ref div up dn upb dnb vdd 0 pfd
xwindow up dn ref flag vdd 0 window_detector

* charge pump load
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

* ---- analysis ---------------------------------------------------------------
* Direct Newton and both gmin stepping methods fail on this deck's operating
* point at tt, and source stepping finds it. Going to source stepping at once
* gave the printed delays within 1e-6 of theirs at tt, and the run 18 s
* instead of 24 s.
.option method=trap
.option gminsteps=0 noopiter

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
if skew_count <> 1 and skew_count <> 3 and skew_count <> 5
  echo "Error: skew_count must be 1, 3 or 5"
  quit 1
end
let first_run = (5 - skew_count)/2
let last_run = 4 - first_run
set reset_width = none
set delay = none
set power_uw = none

* ---- complement gaps --------------------------------------------------------
* A gap is the time from the crossing of the switch that turns on to the
* crossing of its partner that turns off, both at vdd/2, so a negative gap
* leaves both switches of a pair off. The pump's source pair is PMOS (XMup on
* upb, XMupd on up) and its sink pair NMOS (XMdn on dn, XMdnd on dnb).
set gap_up_rise = 1
set gap_up_fall = 1
set gap_dn_rise = 1
set gap_dn_fall = 1

* ---- one run a skew, third cycle measured ----------------------------------
* Results are kept in variables, because every reset opens a new plot. A
* failed measurement keeps its preset value, which no real figure can take.
* Edges are searched from 13 ns, and up and dn must also fall within one
* period of it. Otherwise a pulse missing from the third cycle would be read
* from the fourth.
foreach label $labels
  let skew_value = skews[$position]
  if $position < first_run or $position > last_run
    let next = $position + 1
    set position = "$&next"
    continue
  end
  alterparam skew = $&skew_value
  reset
  tran 5p 24n 0 10p
  let half = 0.5*v(vdd)[0]
  let cycle_end = 13e-9 + 6.6667e-9

  let w_up = -1
  let w_dn = -1
  let up_end = 1
  let dn_end = 1
  meas tran w_up trig v(up) val=$&half rise=1 td=13n targ v(up) val=$&half fall=1 td=13n
  meas tran w_dn trig v(dn) val=$&half rise=1 td=13n targ v(dn) val=$&half fall=1 td=13n
  meas tran up_end when v(up)=$&half fall=1 td=13n
  meas tran dn_end when v(dn)=$&half fall=1 td=13n
  if w_up < 0 or w_dn < 0 or up_end > cycle_end or dn_end > cycle_end
    echo "Error: pfd width measurement failed at skew $label"
    let count = $failures + 1
    set failures = "$&count"
  else
    let up_ps = w_up*1e12
    let dn_ps = w_dn*1e12
    let net_ps = (w_up-w_dn)*1e12
    echo "up_width_ps_skew_$label = $&up_ps"
    echo "dn_width_ps_skew_$label = $&dn_ps"
    echo "net_pulse_ps_skew_$label = $&net_ps"
  end

  let g_up_rise = 1
  let g_up_fall = 1
  let g_dn_rise = 1
  let g_dn_fall = 1
  meas tran g_up_rise trig v(upb) val=$&half fall=1 td=13n targ v(up)  val=$&half rise=1 td=13n
  meas tran g_up_fall trig v(up)  val=$&half fall=1 td=13n targ v(upb) val=$&half rise=1 td=13n
  meas tran g_dn_rise trig v(dn)  val=$&half rise=1 td=13n targ v(dnb) val=$&half fall=1 td=13n
  meas tran g_dn_fall trig v(dnb) val=$&half rise=1 td=13n targ v(dn)  val=$&half fall=1 td=13n
  if abs(g_up_rise) > 1n or abs(g_up_fall) > 1n or abs(g_dn_rise) > 1n or abs(g_dn_fall) > 1n
    echo "Error: pfd gap measurement failed at skew $label"
    let count = $failures + 1
    set failures = "$&count"
  else
    let worst = $gap_up_rise
    if g_up_rise < worst
      set gap_up_rise = "$&g_up_rise"
    end
    let worst = $gap_up_fall
    if g_up_fall < worst
      set gap_up_fall = "$&g_up_fall"
    end
    let worst = $gap_dn_rise
    if g_dn_rise < worst
      set gap_dn_rise = "$&g_dn_rise"
    end
    let worst = $gap_dn_fall
    if g_dn_fall < worst
      set gap_dn_fall = "$&g_dn_fall"
    end
  end

  * ---- reset width, delay, glitch and power at zero skew
  if skew_value = 0
    if w_up > 0 and w_dn > 0
      let narrower = w_up*1e12
      if w_dn < w_up
        let narrower = w_dn*1e12
      end
      set reset_width = "$&narrower"
    end

    let w_upb = -1
    let w_dnb = -1
    meas tran w_upb trig v(upb) val=$&half fall=1 td=13n targ v(upb) val=$&half rise=1 td=13n
    meas tran w_dnb trig v(dnb) val=$&half fall=1 td=13n targ v(dnb) val=$&half rise=1 td=13n
    if w_upb < 0 or w_dnb < 0
      echo "Error: pfd complement width measurement failed"
      let count = $failures + 1
      set failures = "$&count"
    else
      let upb_ps = w_upb*1e12
      let dnb_ps = w_dnb*1e12
      echo "upb_low_width_ps_skew_0 = $&upb_ps"
      echo "dnb_low_width_ps_skew_0 = $&dnb_ps"
    end

    let ref_to_up = -1
    meas tran ref_to_up trig v(ref) val=$&half rise=1 td=13n targ v(up) val=$&half rise=1 td=13n
    if ref_to_up < 0
      echo "Error: pfd delay measurement failed"
      let count = $failures + 1
      set failures = "$&count"
    else
      let delay_value = ref_to_up*1e12
      set delay = "$&delay_value"
    end

    * no second pulse may follow the reset
    let up_after = 2
    let dn_after = 2
    meas tran up_after max v(up) from=16.8n to=21.8n
    meas tran dn_after max v(dn) from=16.8n to=21.8n
    if up_after > 1.5 or dn_after > 1.5
      echo "Error: pfd glitch measurement failed"
      let count = $failures + 1
      set failures = "$&count"
    else
      let glitch = 0
      if up_after > half or dn_after > half
        let glitch = 1
      end
      echo "pfd_glitch_after_reset = $&glitch"
    end

    let supply_current = 1
    meas tran supply_current avg i(vdd) from=8.6667n to=22n
    if supply_current > 0
      echo "Error: pfd power measurement failed"
      let count = $failures + 1
      set failures = "$&count"
    else
      let power = -supply_current*v(vdd)[0]*1e6
      set power_uw = "$&power"
    end
  end
  let next = $position + 1
  set position = "$&next"
end

* ---- summary ----------------------------------------------------------------
* A figure whose measurement failed is left out, so a parser cannot take a
* preset for a result.
if $failures = 0
  if skew_count = 5
    let value = $gap_up_rise*1e12
    echo "up_pair_gap_rise_ps = $&value"
    let value = $gap_up_fall*1e12
    echo "up_pair_gap_fall_ps = $&value"
    let value = $gap_dn_rise*1e12
    echo "dn_pair_gap_rise_ps = $&value"
    let value = $gap_dn_fall*1e12
    echo "dn_pair_gap_fall_ps = $&value"
  end
  echo "reset_width_ps = $reset_width"
  echo "delay_ps = $delay"
  echo "supply_power_uw = $power_uw"
end
echo "pfd_failures = $failures"
.endc
.end
