* vco testbench: vco_bias and vco at one band and one vctrl
* ----------------------------------------------------------------------------
* vco.sp  Oscillation at one point, or its tuning step
* ----------------------------------------------------------------------------
.include vco_bias.sp
.include vco.sp
.include phase_gen.sp
.include serializer_load.sp

.param band  = 7
.param vctrl = 0.6
.param tstop   = 16n
.param tsettle = 6n
.param cycles  = 20
.param vstep   = 0
.param tstep   = 8n
.csparam tstop   = {tstop}
.csparam tsettle = {tsettle}
.csparam cycles  = {cycles}
.csparam vstep   = {vstep}
.csparam tstep   = {tstep}

.options method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The core and the bias have their own sources so that the tail current can be
* read from the core supply alone.
Vcore vdd_core 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vdiv  vdd_div  0 {vdd}

* bias current
Ivco  vdd_bias i_vco 50u
Rivco vdd_bias i_vco 1meg

* enable
Ven   en_src 0 {vdd}
Ren   en_src en 1k

* ----------------------------------------------------------------------------
* Control inputs
* ----------------------------------------------------------------------------
Vband0 bit0 0 {vdd*(band-2*floor(band/2))}
Vband1 bit1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 bit2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband3 bit3 0 {vdd*floor(band/8)}
Rband0 bit0 band0 1k
Rband1 bit1 band1 1k
Rband2 bit2 band2 1k
Rband3 bit3 band3 1k

* vstep other than 0 steps vctrl at tstep and measures the tuning lag instead.
Vctl  vctrl_src 0 pwl(0 {vctrl} {tstep} {vctrl} {tstep+20p} {vctrl+vstep})
Rctl  vctrl_src vctrl 1k

* The loop filter puts the rest of C2 (0.54 pF less the 0.24 pF of the
* varactors) on vctrl, which holds down the ripple at twice the frequency.
XC2   vctrl 0 cap_cmim w=14u l=14u

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias i_vco en tail_gate vdd_bias 0 vco_bias
Xvco  vctrl band0 band1 band2 band3 tail_gate outp outn vdd_core 0 vco

* phase generator load and wire
Idiv  vdd_div i_div 50u
Ridiv vdd_div i_div 1meg
Ibuf  vdd_div i_buf 50u
Rbuf  vdd_div i_buf 1meg
Xdiv  outp outn i_div i_buf clk_0 clk_90 clk_180 clk_270 tap vdd_div 0 phase_gen
XCtap tap 0 cparasitic c=13f
Xser0   clk_0   vdd_div 0 serializer_load
Xser90  clk_90  vdd_div 0 serializer_load
Xser180 clk_180 vdd_div 0 serializer_load
Xser270 clk_270 vdd_div 0 serializer_load
XCwp  outp 0 cparasitic c=5f
XCwn  outn 0 cparasitic c=5f

* kick
.ic v(outp)=0.6405 v(outn)=0.6395

* ----------------------------------------------------------------------------
* Coil alone
* ----------------------------------------------------------------------------
Xcoil coilp coiln 0 coil_2n
Icoil coiln coilp dc 0 ac 1
Rcoil coiln 0 1g

.control
ac lin 1 4.8g 4.8g
let zcoil = v(coilp) - v(coiln)
let coil_q = imag(zcoil) / real(zcoil)
echo coil_q = $&coil_q

if vstep = 0
  tran 4p $&tstop 0 4p

  * frequency over the cycles after tsettle
  let vdiff = v(outp) - v(outn)
  let t1 = -1
  let t2 = -1
  let last_rise = cycles + 1
  meas tran t1 when vdiff=0 rise=1 td=$&tsettle
  meas tran t2 when vdiff=0 rise=$&last_rise td=$&tsettle
  if t2 <= t1
    echo Error: fewer than $&cycles cycles after settling
    quit 1
  end

  * Every measurement starts from an impossible value, so a failed one is caught.
  let vmax = -99
  let vmin = 99
  let vavgp = -99
  let vavgn = -99
  let dmax = -99
  let icore = 1
  let ibias = 1
  meas tran vmax max v(outp) from=$&t1 to=$&t2
  meas tran vmin min v(outp) from=$&t1 to=$&t2
  meas tran vavgp avg v(outp) from=$&t1 to=$&t2
  meas tran vavgn avg v(outn) from=$&t1 to=$&t2
  meas tran dmax max vdiff from=$&t1 to=$&t2
  meas tran icore avg i(vcore) from=$&t1 to=$&t2
  meas tran ibias avg i(vbias) from=$&t1 to=$&t2
  if (vmax < -9) | (vmin > 9) | (vavgp < -9) | (vavgn < -9) | (dmax < -9) | (icore > 0) | (ibias > 0)
    echo Error: a measurement failed
    quit 1
  end

  * Gate stress over the measured cycles. The varactor channels sit on vctrl.
  * A core device sees the whole differential swing from gate to drain. Each
  * node gets a vector of its own name, so a node missing from the circuit
  * fails its measurement instead of measuring the node before it again.
  let stress_varactor_v = -1
  foreach gate gate1p gate1n gate2p gate2n
    let stress_$gate = abs(v(xvco.$gate) - v(vctrl))
    let peak = -1
    meas tran peak max stress_$gate from=$&t1 to=$&t2
    if peak < 0
      echo Error: varactor stress at $gate not measured
      quit 1
    end
    if peak > stress_varactor_v
      let stress_varactor_v = peak
    end
  end

  let stress_core_v = -1
  let stress_switch_v = -1
  let core_n = abs(vdiff)
  let core_p = abs(v(outp) - v(xvco.tail))
  let core_q = abs(v(outn) - v(xvco.tail))
  let core_r = abs(v(outp) - v(vdd_core))
  let core_s = abs(v(outn) - v(vdd_core))
  foreach pair core_n core_p core_q core_r core_s
    let peak = -1
    meas tran peak max $pair from=$&t1 to=$&t2
    if peak < 0
      echo Error: core stress $pair not measured
      quit 1
    end
    if peak > stress_core_v
      let stress_core_v = peak
    end
  end

  foreach bit 0 1 2 3
    foreach side p n
      let stress_bank$bit$side = abs(v(xvco.bank$bit$side) - v(band$bit))
      let peak = -1
      meas tran peak max stress_bank$bit$side from=$&t1 to=$&t2
      if peak < 0
        echo Error: switch stress at bank$bit$side not measured
        quit 1
      end
      if peak > stress_switch_v
        let stress_switch_v = peak
      end
    end
  end

  * start-up, first time the difference reaches 90 % of its final peak
  let threshold = 0.9 * dmax
  let tstart = -1
  meas tran tstart when vdiff=$&threshold rise=1
  if tstart < 0
    echo Error: start-up not seen
    quit 1
  end

  let freq_ghz = cycles / (t2 - t1) / 1e9
  let swing = vmax - vmin
  let vcm = (vavgp + vavgn) / 2
  let tail_ma = -icore * 1e3
  let power_mw = -(icore + ibias) * v(vdd_core)[0] * 1e3
  let startup_ns = tstart * 1e9
  echo freq_ghz = $&freq_ghz
  echo swing = $&swing
  echo vcm = $&vcm
  echo tail_ma = $&tail_ma
  echo power_mw = $&power_mw
  echo startup_ns = $&startup_ns
  echo stress_varactor_v = $&stress_varactor_v
  echo stress_core_v = $&stress_core_v
  echo stress_switch_v = $&stress_switch_v
else
  * tuning step
  * The step run is repeated with vctrl held, and the two are compared cycle
  * by cycle, so that the slow start-up drift of the bias levels cancels.
  set step_v = $&vstep
  foreach run 1 0
    if $run = 0
      alterparam vstep = 0
      reset
    end
    tran 4p $&tstop 0 4p
    let vdiff = v(outp) - v(outn)
    let first = tstep - 2n
    let last = -1
    meas tran last when vdiff=0 rise=last
    * A when result keeps only seven digits, 10 fs at 10 ns, so each period
    * is measured on its own from trig to targ.
    let start = -1
    meas tran start when vdiff=0 rise=1 td=$&first
    if (start < first) | (last < tstop - 2n)
      echo Error: the oscillation stopped around the step
      quit 1
    end
    let limit = floor((tstop - first) * 2e10) + 2
    let freq = vector(limit)
    let mid = vector(limit)
    let at = start
    let found = 0
    while (at < last - 1p) & (found < limit)
      let period = -1
      let index = found + 1
      let next = found + 2
      meas tran period trig vdiff val=0 rise=$&index td=$&first targ vdiff val=0 rise=$&next td=$&first
      if period <= 0
        echo Error: cycle $&index from 2 ns before the step not measured
        quit 1
      end
      let freq[found] = 1 / period
      let mid[found] = at + period / 2
      let at = at + period
      let found = found + 1
    end
    if found < 40
      echo Error: the oscillation stopped around the step
      quit 1
    end
    let freq = freq[0,found-1]
    let mid = mid[0,found-1]
    set plot_$run = $curplot
  end

  * difference of the step and held runs
  let count = length(freq)
  let count_step = length({$plot_1}.freq)
  if count_step < count
    let count = count_step
  end
  let mid = mid[0,count-1]
  let held = freq[0,count-1]
  let dfreq = {$plot_1}.freq[0,count-1] - held
  let before = mid lt tstep
  let fit = mid ge (tstep + 2n)
  if (mean(before) * count < 4) | (mean(fit) * count < 40)
    echo Error: too few cycles before or after the step
    quit 1
  end
  let freq_before = mean(before * held) / mean(before)

  * The rest of the change is fitted as F + b exp(-(t - tstep) / tau) from
  * 2 ns after the step, when vctrl has settled behind its 1 kOhm, on a grid
  * of tau 5 % apart and a parabola through the best three.
  let span = tstop - tstep
  let ratio = 1.05
  let shortest = 0.25n
  let steps = ceil(ln(2 * span / shortest) / ln(ratio)) + 1
  let scores = vector(steps)
  let ybar = mean(fit * dfreq) / mean(fit)
  let best = 0
  let index = 0
  while index < steps
    let tau = shortest * ratio^index
    let e = exp(-(mid - tstep) / tau)
    let ebar = mean(fit * e) / mean(fit)
    let see = mean(fit * (e - ebar)^2) / mean(fit)
    let sey = mean(fit * (e - ebar) * (dfreq - ybar)) / mean(fit)
    let scores[index] = sey^2 / see
    if scores[index] > scores[best]
      let best = index
    end
    let index = index + 1
  end
  if (best < 1) | (best > steps - 2)
    echo Error: the lag time constant lies outside 0.25 ns to twice the run after the step
    quit 1
  end
  let low = scores[best-1]
  let high = scores[best+1]
  let peak = scores[best]
  let offset = 0.5 * (low - high) / (low - 2 * peak + high)
  let tau = shortest * ratio^(best + offset)
  let e = exp(-(mid - tstep) / tau)
  let ebar = mean(fit * e) / mean(fit)
  let see = mean(fit * (e - ebar)^2) / mean(fit)
  let sey = mean(fit * (e - ebar) * (dfreq - ybar)) / mean(fit)
  let slope = sey / see
  let settled = ybar - slope * ebar
  let residual = sqrt(mean(fit * (dfreq - settled - slope * e)^2) / mean(fit))
  if settled * $step_v <= 0
    echo Error: the frequency did not follow the step of vctrl
    quit 1
  end
  if 5 * tau > span
    echo Error: the run ends within five lag time constants of the step
    quit 1
  end

  * share of the settled change reached 10 ns and 40 ns after the step, from
  * the cycles within 1 ns of each
  let near_10 = (mid gt (tstep + 9n)) * (mid lt (tstep + 11n))
  let near_40 = (mid gt (tstep + 39n)) * (mid lt (tstep + 41n))
  if (mean(near_10) * count < 4) | (mean(near_40) * count < 4)
    echo Error: the run ends before 41 ns after the step
    quit 1
  end

  let tuning_freq_ghz = freq_before / 1e9
  let tuning_step_mhz = settled / 1e6
  let tuning_gain_mhz_per_v = settled / $step_v / 1e6
  let tuning_prompt_fraction = (settled + slope) / settled
  let tuning_lag_ns = tau * 1e9
  let tuning_fraction_10ns = mean(near_10 * dfreq) / mean(near_10) / settled
  let tuning_fraction_40ns = mean(near_40 * dfreq) / mean(near_40) / settled
  let tuning_fit_rms_mhz = residual / 1e6
  echo tuning_freq_ghz = $&tuning_freq_ghz
  echo tuning_step_mhz = $&tuning_step_mhz
  echo tuning_gain_mhz_per_v = $&tuning_gain_mhz_per_v
  echo tuning_prompt_fraction = $&tuning_prompt_fraction
  echo tuning_lag_ns = $&tuning_lag_ns
  echo tuning_fraction_10ns = $&tuning_fraction_10ns
  echo tuning_fraction_40ns = $&tuning_fraction_40ns
  echo tuning_fit_rms_mhz = $&tuning_fit_rms_mhz
end
.endc
.end
