* vco testbench: vco_bias and vco at one band and one vctrl
* ----------------------------------------------------------------------------
* vco.sp  Oscillation at one point
* ----------------------------------------------------------------------------
.include bias_gen.sp
.include vco_bias.sp
.include vco.sp
.include cml_div2.sp

.param band  = 7
.param vctrl = 0.6
.param tstop   = 16n
.param tsettle = 6n
.param cycles  = 20
.csparam tstop   = {tstop}
.csparam tsettle = {tsettle}
.csparam cycles  = {cycles}

.options method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Every block has a source of its own, so that the tail current is read from
* the core supply alone. The power counts the core and vco_bias, and leaves out
* the bias generator, which sources the 50 uA into vco_bias, and the divider.
Vcore vdd_core 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vgen  vdd_gen  0 {vdd}
Vdiv  vdd_div  0 {vdd}

* reference current
Iref  vdd_gen ibias 50u
Rref  vdd_gen ibias 1meg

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

Vctl  vctrl_src 0 {vctrl}
Rctl  vctrl_src vctrl 1k

* The loop filter puts the rest of C2 (0.54 pF less the 0.24 pF of the
* varactors) on vctrl, which holds down the ripple at twice the frequency.
XC2   vctrl 0 cap_cmim w=14u l=14u

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xgen  ibias en i_cp i_vco i_div i_buf vdd_gen 0 bias_gen
Xbias i_vco en tail_gate vdd_bias 0 vco_bias
Xvco  vctrl band0 band1 band2 band3 tail_gate outp outn vdd_core 0 vco

* pump and phase path references
* i_cp goes into a unit of the pump's input mirror and i_buf into the diodes of
* the two phase paths, as in the PLL.
XMcp  i_cp  i_cp  0 0 sg13_lv_nmos w=10u l=1u   ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMbi  i_buf i_buf 0 0 sg13_lv_nmos w=2u  l=0.5u ng=1
XMbq  i_buf i_buf 0 0 sg13_lv_nmos w=2u  l=0.5u ng=1

* divider load and wire
* The drawn divider, extracted alone, is the VCO's load. The buffers, taps
* and serializer inputs behind it took three quarters of the run time, so
* each divider output carries their input pairs and its channel trunk as one
* capacitance: 6 fF of trunk (the phase generator's extraction less the
* divider's own) and about 6 fF of two input gates whose sources follow.
Xdiv  outp outn i_p i_n q_p q_n i_div vdd_div 0 cml_div2
XCip  i_p 0 cparasitic c=12f
XCin  i_n 0 cparasitic c=12f
XCqp  q_p 0 cparasitic c=12f
XCqn  q_n 0 cparasitic c=12f

* wires as estimated at the top level
XCwp  outp 0 cparasitic c=8f
XCwn  outn 0 cparasitic c=8f
XCwt  tail_gate 0 cparasitic c=5f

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
* The vco_bias supply feeds only the enable inverter, whose leakage reads a few
* fA of either sign at -40 C, so ibias fails only when it keeps its start value.
if (vmax < -9) | (vmin > 9) | (vavgp < -9) | (vavgn < -9) | (dmax < -9) | (icore > 0) | (ibias > 0.5)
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
.endc
.end
