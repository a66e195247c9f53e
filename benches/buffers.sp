* phases: CML divider, four buffers, taps and serializer loads
* ----------------------------------------------------------------------------
* phases.sp  Quadrature, duty and edges of the four clocks
* ----------------------------------------------------------------------------
* The VCO is two antiphase sines behind 300 Ohm. Serializer loads run from
* their own supply, so power_mw covers the divider, buffers and taps with
* the two 50 uA bias lines. The first tap drives the first TSPC stage and
* 5 fF of wire. Each dummy tap carries 13 fF, an estimate of the same load.

.param fin=4.8g amplitude=0.45 common=0.6 settle=10n

.include cml_div2.sp
.include cml2cmos.sp
.include phase_tap.sp
.include serializer_load.sp
.include tspc_div2.sp

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD    vdd   0 {vdd}
VSER   vser  0 {vdd}
IDIV   vdd i_div dc 50u
RDIV   vdd i_div 1meg
IBUF   vdd i_buf dc 50u
RBUF   vdd i_buf 1meg

* ----------------------------------------------------------------------------
* VCO stand-in
* ----------------------------------------------------------------------------
VCLKP  tank_p 0 sin({common} {amplitude} {fin} 0 0 0)
VCLKN  tank_n 0 sin({common} {amplitude} {fin} 0 0 180)
RCLKP  tank_p vco_p 300
RCLKN  tank_n vco_n 300
XWVP   vco_p 0 cparasitic c=8f
XWVN   vco_n 0 cparasitic c=8f

* ----------------------------------------------------------------------------
* Divider and buffers
* ----------------------------------------------------------------------------
XCML    vco_p vco_n i_p i_n q_p q_n i_div vdd 0 cml_div2
XWIP    i_p 0 cparasitic c=5f
XWIN    i_n 0 cparasitic c=5f
XWQP    q_p 0 cparasitic c=5f
XWQN    q_n 0 cparasitic c=5f

XBUF0   i_p i_n i_buf clk_0   vdd 0 cml2cmos
XBUF90  q_p q_n i_buf clk_90  vdd 0 cml2cmos
XBUF180 i_n i_p i_buf clk_180 vdd 0 cml2cmos
XBUF270 q_n q_p i_buf clk_270 vdd 0 cml2cmos

* ----------------------------------------------------------------------------
* Taps and loads
* ----------------------------------------------------------------------------
XTAP0   clk_0   tap_0   vdd 0 phase_tap
XTAP90  clk_90  tap_90  vdd 0 phase_tap
XTAP180 clk_180 tap_180 vdd 0 phase_tap
XTAP270 clk_270 tap_270 vdd 0 phase_tap
XTSPC   tap_0 divided divided_b vdd 0 tspc_div2
XCT0    tap_0   0 cparasitic c=5f
XCT90   tap_90  0 cparasitic c=13f
XCT180  tap_180 0 cparasitic c=13f
XCT270  tap_270 0 cparasitic c=13f

XSER0   clk_0   vser 0 serializer_load
XSER90  clk_90  vser 0 serializer_load
XSER180 clk_180 vser 0 serializer_load
XSER270 clk_270 vser 0 serializer_load

* The divider starts from a set state, since the symmetric one is metastable.
.ic v(i_p)=1.1 v(i_n)=0.8

.option method=trap
.tran {1/(50*fin)} {settle+24/fin}

* ----------------------------------------------------------------------------
* Measurements over the last ten output cycles
* ----------------------------------------------------------------------------
.control
run
let fin     = @vclkp[sin][2]
let tend    = time[length(time)-1]
let start   = tend - 20/fin
let half    = v(vdd)[0]/2
let low     = 0.2*v(vdd)[0]
let high    = 0.8*v(vdd)[0]

let first = -1
let next = -1
let last = -1
meas tran first when v(clk_0)=$&half rise=1 td=$&start
meas tran next  when v(clk_0)=$&half rise=2 td=$&start
meas tran last  when v(clk_0)=$&half rise=9 td=$&start
let failures = (first lt 0) + (next lt 0) + (last lt 0)
let period = (last - first)/8
let anchor = first - period/8

* Each edge is searched from the one before it, so that a missed crossing
* cannot pair edges of different cycles.
foreach phase 0 90 180 270
  let rise_$phase = -1
  let fall_$phase = -1
  let rise_low_$phase = -1
  let rise_high_$phase = -1
  let fall_high_$phase = -1
  let fall_low_$phase = -1
  meas tran rise_$phase when v(clk_$phase)=$&half rise=1 td=$&anchor
  let from = rise_$phase
  meas tran fall_$phase when v(clk_$phase)=$&half fall=1 td=$&from
  meas tran rise_low_$phase when v(clk_$phase)=$&low rise=1 td=$&start
  let from = rise_low_$phase
  meas tran rise_high_$phase when v(clk_$phase)=$&high rise=1 td=$&from
  meas tran fall_high_$phase when v(clk_$phase)=$&high fall=1 td=$&start
  let from = fall_high_$phase
  meas tran fall_low_$phase when v(clk_$phase)=$&low fall=1 td=$&from
  let missed = (rise_$phase lt 0) + (fall_$phase lt 0) + (rise_low_$phase lt 0) + (rise_high_$phase lt 0) + (fall_high_$phase lt 0) + (fall_low_$phase lt 0)
  if missed > 0
    echo measurement on clk_$phase failed
  end
  let failures = failures + missed
end

let supply = 1
meas tran supply avg i(vdd) from=$&first to=$&last
let failures = failures + (supply gt 0)
echo "measurement_failures = $&failures"

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
if failures = 0
  let duty_min = 100
  let duty_max = 0
  foreach phase 0 90 180 270
    let duty = (fall_$phase - rise_$phase)/period*100
    let rise_ps = (rise_high_$phase - rise_low_$phase)*1e12
    let fall_ps = (fall_low_$phase - fall_high_$phase)*1e12
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
    echo "duty_pct_$phase = $&duty"
    echo "rise_ps_$phase = $&rise_ps"
    echo "fall_ps_$phase = $&fall_ps"
  end

  let quadrature = abs((rise_90 - rise_0)/period*360 - 90)
  let step = abs((rise_180 - rise_90)/period*360 - 90)
  if step > quadrature
    let quadrature = step
  end
  let step = abs((rise_270 - rise_180)/period*360 - 90)
  if step > quadrature
    let quadrature = step
  end
  let step = abs((next - rise_270)/period*360 - 90)
  if step > quadrature
    let quadrature = step
  end

  let fout_ghz = 1e-9/period
  let power_mw = -supply*v(vdd)[0]*1e3
  echo "fout_ghz = $&fout_ghz"
  echo "duty_min_pct = $&duty_min"
  echo "duty_max_pct = $&duty_max"
  echo "quadrature_error_deg = $&quadrature"
  echo "power_mw = $&power_mw"
end
.endc

.end
