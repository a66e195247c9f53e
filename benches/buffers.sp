* buffers: phase generator duty, edges, quadrature and power
* ----------------------------------------------------------------------------
* buffers.sp  Duty, edges and quadrature of the four clocks
* ----------------------------------------------------------------------------
* Crossings are read at the switching threshold of the serializer's input
* inverter, taken from a replica with its input tied to its output, because
* its 1.5 ratio puts it below half the supply. Rise and fall times are from
* 20 % to 80 % of the supply.

.param fin=4.8g amplitude=0.45 common=0.6 settle=10n rsource=300

.include phase_gen.sp
.include serializer_load.sp
.include bias_gen.sp

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDIV   vdiv  0 {vdd}
VDD    vdd   0 {vdd}
VSER   vser  0 {vdd}
VEN    en_src 0 {vdd}
REN    en_src en 1k
IREF   vdd ibias dc 50u
RREF   vdd ibias 1meg
XBIAS  ibias en i_cp i_vco i_div i_buf vdd 0 bias_gen
XMCP   i_cp  i_cp  0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMVCO  i_vco i_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ----------------------------------------------------------------------------
* VCO stand-in
* ----------------------------------------------------------------------------
VCLKP  tank_p 0 sin({common} {amplitude} {fin} 0 0 0)
VCLKN  tank_n 0 sin({common} {amplitude} {fin} 0 0 180)
RCLKP  tank_p vco_p {rsource}
RCLKN  tank_n vco_n {rsource}
XWVP   vco_p 0 cparasitic c=8f
XWVN   vco_n 0 cparasitic c=8f

* ----------------------------------------------------------------------------
* Phase generator and loads
* ----------------------------------------------------------------------------
XPHASE  vco_p vco_n i_div i_buf clk_0 clk_90 clk_180 clk_270 tap vdiv 0 phase_gen
XCT     tap 0 cparasitic c=13f
XSER0   clk_0   vser 0 serializer_load
XSER90  clk_90  vser 0 serializer_load
XSER180 clk_180 vser 0 serializer_load
XSER270 clk_270 vser 0 serializer_load

* threshold replica of the serializer input
XMRN   threshold threshold 0    0    sg13_lv_nmos w=9.6u l=0.13u ng=8 as=2.18p ad=1.82p ps=15.6u pd=12.6u
XMRP   threshold threshold vser vser sg13_lv_pmos w=14.4u l=0.13u ng=8 as=3.28p ad=2.74p ps=21.6u pd=17.4u

* The divider starts from a set state, since the symmetric one is metastable.
.ic v(xphase.i_p)=1.1 v(xphase.i_n)=0.8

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
let level   = v(threshold)[length(time)-1]
let low     = 0.2*v(vdd)[0]
let high    = 0.8*v(vdd)[0]

let first = -1
let next = -1
let last = -1
meas tran first when v(clk_0)=$&level rise=1 td=$&start
meas tran next  when v(clk_0)=$&level rise=2 td=$&start
meas tran last  when v(clk_0)=$&level rise=9 td=$&start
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
  meas tran rise_$phase when v(clk_$phase)=$&level rise=1 td=$&anchor
  let from = rise_$phase
  meas tran fall_$phase when v(clk_$phase)=$&level fall=1 td=$&from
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
meas tran supply avg i(vdiv) from=$&first to=$&last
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
  let power_mw = -supply*v(vdiv)[0]*1e3
  echo "serializer_threshold_v = $&level"
  echo "fout_ghz = $&fout_ghz"
  echo "duty_min_pct = $&duty_min"
  echo "duty_max_pct = $&duty_max"
  echo "quadrature_error_deg = $&quadrature"
  echo "power_mw = $&power_mw"
end
.endc

.end
