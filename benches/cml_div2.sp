* cml_div2: CML divide-by-two on a VCO-like drive
* ----------------------------------------------------------------------------
* cml_div2.sp  Divider frequency, swing, power and quadrature
* ----------------------------------------------------------------------------
* The phase generator has its own supply, so power_mw is the divider, the
* four buffers and the taps, without the two 50 uA bias lines, which bias_gen
* draws from vdd. The clock outputs carry the serializer loads and the tap a
* TSPC clock input and its wire. rsource is the drive's resistance a side.

.param fin=4.8g amplitude=0.45 common=0.6 settle=5n rsource=300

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
VSENSE vco_p clock_p 0

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------
XPHASE  clock_p vco_n i_div i_buf clk_0 clk_90 clk_180 clk_270 tap vdiv 0 phase_gen
XCT     tap 0 cparasitic c=13f
XSER0   clk_0   vser 0 serializer_load
XSER90  clk_90  vser 0 serializer_load
XSER180 clk_180 vser 0 serializer_load
XSER270 clk_270 vser 0 serializer_load

* The divider starts from a set state, since the symmetric one is metastable.
.ic v(xphase.i_p)=1.1 v(xphase.i_n)=0.8

.option method=trap
.tran {1/(50*fin)} {settle+24/fin}

* ----------------------------------------------------------------------------
* Measurements over the last ten output cycles
* ----------------------------------------------------------------------------
.control
run
let fin    = @vclkp[sin][2]
let tend   = time[length(time)-1]
let start  = tend - 20/fin

* I and Q crossings, each searched from the one before it
let first = -1
let last = -1
let q_rise = -1
let i_fall = -1
let q_fall = -1
let i_next = -1
meas tran first  when v(xphase.i_p)=v(xphase.i_n) rise=1 td=$&start
meas tran last   when v(xphase.i_p)=v(xphase.i_n) rise=9 td=$&start
meas tran q_rise when v(xphase.q_p)=v(xphase.q_n) rise=1 td=$&first
let from = q_rise
meas tran i_fall when v(xphase.i_p)=v(xphase.i_n) fall=1 td=$&from
let from = i_fall
meas tran q_fall when v(xphase.q_p)=v(xphase.q_n) fall=1 td=$&from
let from = q_fall
meas tran i_next when v(xphase.i_p)=v(xphase.i_n) rise=1 td=$&from
let failures = (first lt 0) + (last lt 0) + (q_rise lt 0) + (i_fall lt 0) + (q_fall lt 0) + (i_next lt 0)

* swing and supply
let i_high = -1
let i_low = -1
let q_high = -1
let q_low = -1
let supply = 1
meas tran i_high max v(xphase.i_p) from=$&start to=$&tend
meas tran i_low  min v(xphase.i_p) from=$&start to=$&tend
meas tran q_high max v(xphase.q_p) from=$&start to=$&tend
meas tran q_low  min v(xphase.q_p) from=$&start to=$&tend
meas tran supply avg i(vdiv) from=$&first to=$&last
let failures = failures + (i_high lt 0) + (i_low lt 0) + (q_high lt 0) + (q_low lt 0) + (supply gt 0)
echo "measurement_failures = $&failures"

if failures = 0
  let period = (last - first)/8
  let fout_ghz = 1e-9/period
  let ratio = fin*period
  let divide_ok = abs(ratio - 2) lt 0.002

  let swing = i_high - i_low
  if q_high - q_low < swing
    let swing = q_high - q_low
  end
  let swing_mv = swing*1e3

  let quadrature = abs((q_rise - first)/period*360 - 90)
  let step = abs((i_fall - q_rise)/period*360 - 90)
  if step > quadrature
    let quadrature = step
  end
  let step = abs((q_fall - i_fall)/period*360 - 90)
  if step > quadrature
    let quadrature = step
  end
  let step = abs((i_next - q_fall)/period*360 - 90)
  if step > quadrature
    let quadrature = step
  end

  let power_mw = -supply*v(vdiv)[0]*1e3
  echo "fout_ghz = $&fout_ghz"
  echo "divide_ok = $&divide_ok"
  echo "swing_mv = $&swing_mv"
  echo "power_mw = $&power_mw"
  echo "quadrature_error_deg = $&quadrature"

  * Input capacitance per side from the fundamental of the clock current,
  * on an even time grid
  set window_start = $&start
  set frequency = $&fin
  linearize v(clock_p) i(vsense)
  let window = time ge $window_start
  let phase = 2*pi*$frequency*time
  let current = i(vsense)
  let voltage = v(clock_p)
  let scale = 2/mean(window)
  let i_cos = scale*mean(window*current*cos(phase))
  let i_sin = scale*mean(window*current*sin(phase))
  let v_cos = scale*mean(window*voltage*cos(phase))
  let v_sin = scale*mean(window*voltage*sin(phase))
  let input_cap_ff = (i_cos*v_sin - i_sin*v_cos)/(v_cos^2 + v_sin^2)/(2*pi*$frequency)*1e15
  echo "input_cap_ff = $&input_cap_ff"
end
.endc

.end
