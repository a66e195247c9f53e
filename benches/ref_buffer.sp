ref_buffer testbench: edges at the PFD from a pulse and a sine reference
* ----------------------------------------------------------------------------
* ref_buffer.sp  Reference buffer edges, delay and power
* ----------------------------------------------------------------------------
.include ref_buffer.sp

.param fref = 150meg

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd     vdd    0  {vdd}
Vpulse  vdd_p  0  {vdd}
Vsine   vdd_s  0  {vdd}
Vss     vss    0  0

* ----------------------------------------------------------------------------
* Off-chip reference through 50 ohm into 100 fF of pad
* ----------------------------------------------------------------------------
Vref_p  source_p 0  pulse(0 {vdd} 0 200p 200p {0.5/fref-200p} {1/fref})
Rref_p  source_p pad_p  50
XCpad_p pad_p    vss    cparasitic c=100f

Vref_s  source_s 0  sin({vdd/2} {vdd/2} {fref})
Rref_s  source_s pad_s  50
XCpad_s pad_s    vss    cparasitic c=100f

* ----------------------------------------------------------------------------
* Buffers
* ----------------------------------------------------------------------------
Xbuf_p  pad_p  ref_p  vdd_p vss  ref_buffer
Xbuf_s  pad_s  ref_s  vdd_s vss  ref_buffer

* ----------------------------------------------------------------------------
* PFD and window detector clock loads with 20 fF of wire
* ----------------------------------------------------------------------------
Xpfd_p  q1p  q1pb ref_p  q1pb vdd vdd vss sg13g2_dfrbp_1
Xwin1_p q2p  q2pb ref_p  q2pb vdd vdd vss sg13g2_dfrbp_1
Xwin2_p q3p  q3pb ref_p  q3pb vdd vdd vss sg13g2_dfrbp_1
XCw_p   ref_p vss   cparasitic c=20f

Xpfd_s  q1s  q1sb ref_s  q1sb vdd vdd vss sg13g2_dfrbp_1
Xwin1_s q2s  q2sb ref_s  q2sb vdd vdd vss sg13g2_dfrbp_1
Xwin2_s q3s  q3sb ref_s  q3sb vdd vdd vss sg13g2_dfrbp_1
XCw_s   ref_s vss   cparasitic c=20f

.control
* ----------------------------------------------------------------------------
* Transient and measurements
* ----------------------------------------------------------------------------
option method=trap

let period = 1/@vref_s[sin][2]
let supply = @vdd[dc]
let tstep  = period/200
let tmax   = 2p
let tstop  = 5*period
tran $&tstep $&tstop 0 $&tmax

* measure over the third cycle
let low    = 0.2*supply
let high   = 0.8*supply
let half   = 0.5*supply
let failed = 0
foreach case p s
  let rise_ps_$case  = -1
  let fall_ps_$case  = -1
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(ref_$case)=$&low  rise=3
  meas tran t_b when v(ref_$case)=$&high rise=3
  if (t_a gt 0) and (t_b gt t_a)
    let rise_ps_$case = (t_b - t_a)*1e12
  else
    let failed = 1
  end
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(ref_$case)=$&high fall=3
  meas tran t_b when v(ref_$case)=$&low  fall=3
  if (t_a gt 0) and (t_b gt t_a)
    let fall_ps_$case = (t_b - t_a)*1e12
  else
    let failed = 1
  end

  let t_a = -1
  let t_b = -1
  meas tran t_a when v(pad_$case)=$&half rise=3
  meas tran t_b when v(ref_$case)=$&half rise=1 td=$&t_a
  if (t_a gt 0) and (t_b gt t_a)
    let delay_rise_ps_$case = (t_b - t_a)*1e12
  else
    let failed = 1
  end
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(pad_$case)=$&half fall=3
  meas tran t_b when v(ref_$case)=$&half fall=1 td=$&t_a
  if (t_a gt 0) and (t_b gt t_a)
    let delay_fall_ps_$case = (t_b - t_a)*1e12
  else
    let failed = 1
  end
end

let current = 1
meas tran current avg i(vpulse) from=$&period to=$&tstop
if current ge 0
  let failed = 1
end
let power_uw_p = -current*supply*1e6
let current = 1
meas tran current avg i(vsine) from=$&period to=$&tstop
if current ge 0
  let failed = 1
end
let power_uw_s = -current*supply*1e6

if failed
  echo "error: a ref_buffer measurement failed"
  quit 1
end

* suffix p for the pulse reference, s for the sine
print rise_ps_p fall_ps_p delay_rise_ps_p delay_fall_ps_p power_uw_p
print rise_ps_s fall_ps_s delay_rise_ps_s delay_fall_ps_s power_uw_s
.endc
.end
