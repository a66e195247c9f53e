* cml_div2: CML divide-by-two on a VCO-like drive
* ----------------------------------------------------------------------------
* cml_div2.sp  Divider frequency, swing, power and quadrature
* ----------------------------------------------------------------------------
* The divider has its own supply, so power_mw is the divider alone, without
* the 50 uA of its bias line, which bias_gen draws from vdd. Its outputs drive
* the four buffers as placed in the PLL, each with its tap and serializer
* load. rsource is the drive's resistance a side.

.param fin=4.8g amplitude=0.45 common=0.6 settle=5n rsource=300

.include cml_div2.sp
.include cml2cmos.sp
.include phase_tap.sp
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
XCML    clock_p vco_n i_p i_n q_p q_n i_div vdiv 0 cml_div2
XWIP    i_p 0 cparasitic c=5f
XWIN    i_n 0 cparasitic c=5f
XWQP    q_p 0 cparasitic c=5f
XWQN    q_n 0 cparasitic c=5f

XBUF0   i_p i_n i_buf clk_0   vdd 0 cml2cmos
XBUF90  q_p q_n i_buf clk_90  vdd 0 cml2cmos
XBUF180 i_n i_p i_buf clk_180 vdd 0 cml2cmos
XBUF270 q_n q_p i_buf clk_270 vdd 0 cml2cmos
XTAP0   clk_0   tap_0   vdd 0 phase_tap
XTAP90  clk_90  tap_90  vdd 0 phase_tap
XTAP180 clk_180 tap_180 vdd 0 phase_tap
XTAP270 clk_270 tap_270 vdd 0 phase_tap
XCT0    tap_0   0 cparasitic c=13f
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
meas tran first  when v(i_p)=v(i_n) rise=1 td=$&start
meas tran last   when v(i_p)=v(i_n) rise=9 td=$&start
meas tran q_rise when v(q_p)=v(q_n) rise=1 td=$&first
let from = q_rise
meas tran i_fall when v(i_p)=v(i_n) fall=1 td=$&from
let from = i_fall
meas tran q_fall when v(q_p)=v(q_n) fall=1 td=$&from
let from = q_fall
meas tran i_next when v(i_p)=v(i_n) rise=1 td=$&from
let failures = (first lt 0) + (last lt 0) + (q_rise lt 0) + (i_fall lt 0) + (q_fall lt 0) + (i_next lt 0)

* swing and supply
let i_high = -1
let i_low = -1
let q_high = -1
let q_low = -1
let supply = 1
meas tran i_high max v(i_p) from=$&start to=$&tend
meas tran i_low  min v(i_p) from=$&start to=$&tend
meas tran q_high max v(q_p) from=$&start to=$&tend
meas tran q_low  min v(q_p) from=$&start to=$&tend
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
