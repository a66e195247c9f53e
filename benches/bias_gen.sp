bias_gen testbench: output currents, compliance and enable
* ----------------------------------------------------------------------------
* bias_gen.sp  Bias output currents, compliance and disable
* ----------------------------------------------------------------------------
.include bias_gen.sp

.param tedge  = 60p
.param vforce = 0.6

.option method=trap

* ----------------------------------------------------------------------------
* Bias generator into its consumers
* ----------------------------------------------------------------------------
vdd  vdd    0 {vdd}
ven  en_src 0 pwl(0 0 10n 0 {10n+tedge} {vdd} 510n {vdd} {510n+tedge} 0)
Ren  en_src en    100
iref vdd    ibias 50u
Rref vdd    ibias 1meg

Xbias ibias en     cp vco div buf vdd 0 bias_gen
vcp   cp    cp_in  0
vvco  vco   vco_in 0
vdiv  div   div_in 0
vbuf  buf   buf_in 0

* consumer inputs: pump reference, VCO bias, divider and four buffer diodes
XRcp   cp_in   cp_gate 0      rppd w=0.5u       l=7.5u b=0
XMcp1  cp_ref  cp_gate 0      0    sg13_lv_nmos w=10u  l=1u    ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
XMcp2  cp_gate cp_in   cp_ref 0    sg13_lv_nmos w=10u  l=0.5u  ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
XMvco  vco_in  vco_in  0      0    sg13_lv_nmos w=2u   l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMdiv  div_in  div_in  0      0    sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMbuf1 buf_in  buf_in  0      0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMbuf2 buf_in  buf_in  0      0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMbuf3 buf_in  buf_in  0      0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMbuf4 buf_in  buf_in  0      0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* ----------------------------------------------------------------------------
* Second generator with its outputs forced, for output compliance
* ----------------------------------------------------------------------------
iref2  vdd    ibias2 50u
Rref2  vdd    ibias2 1meg
Xforce ibias2 vdd    f1 f2 f3 f4 vdd 0 bias_gen
vf1    f1     0      {vforce}
vf2    f2     0      0.6
vf3    f3     0      0.6
vf4    f4     0      0.6

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
set width=160
set failures = 0

* compliance, 0.4 to 0.8 V
dc vf1 0.4 0.8 0.2
let ilow  = -i(vf1)[0]
let imid  = -i(vf1)[1]
let ihigh = -i(vf1)[2]
let compliance_low_pct  = 100*(ilow - imid)/imid
let compliance_high_pct = 100*(ihigh - imid)/imid
print compliance_low_pct compliance_high_pct

* currents enabled, start-up and disabled
tran 100p 600n
foreach out vcp vvco vdiv vbuf
  let ion = 1e99
  let ioff = 1e99
  let tup = 1e99
  meas tran ion  avg i($out) from=480n to=500n
  meas tran ioff avg i($out) from=580n to=600n
  let target = 0.99*ion
  meas tran tup when i($out)=$&target rise=1
  if ion > 1e90 or ioff > 1e90 or tup > 1e90
    set failures = 1
  else
    let i_on_ua = ion*1e6
    let i_off_na = ioff*1e9
    let start_ns = (tup - 10e-9)*1e9
    echo "output = $out"
    print i_on_ua i_off_na start_ns
  end
end
let vin = 1e99
meas tran vin find v(ibias) at=500n
if vin > 1e90
  set failures = 1
else
  let ibias_v = vin
  print ibias_v
end
echo "failures = $failures"
.endc
.end
