loop_filter testbench: impedance and hold settling
* ----------------------------------------------------------------------------
* loop_filter.sp  Filter impedance and vdd/2 hold settling times
* ----------------------------------------------------------------------------
.include bias_gen.sp
.include charge_pump.sp
.include loop_filter.sp

.param vstart   = 0
.param tedge    = 60p
.param varactor = 150f

.option method=trap

* ----------------------------------------------------------------------------
* Filter with its loads
* ----------------------------------------------------------------------------
vdd     vdd      0    {vdd}
vhold   hold_src 0    pulse(0 {vdd} 1n {tedge} {tedge} 1 2)
Rhold   hold_src hold 100
Xfilter vctrl hold vdd 0 loop_filter

* The pump is disabled while hold is high, as in the band search.
iref  vdd   ibias 50u
Rref  vdd   ibias 1meg
Xbias ibias vdd icp ivco idiv ibuf vdd 0 bias_gen
vlow  low   0     0
Xpump low vdd low vdd low icp vctrl vdd 0 charge_pump

* consumer diodes on the outputs not used here
XMvco ivco ivco 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMdiv idiv idiv 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMbuf ibuf ibuf 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* VCO varactor estimate, the rest of the 0.54 pF C2
XCw vctrl 0 cparasitic c={varactor}

* AC drive into vctrl, with a 10 GOhm path that only sets the operating point
iac  0   vctrl dc 0 ac 1
vmid mid 0     {vdd/2}
Rdc  mid vctrl 10g

.ic v(vctrl)={vstart*vdd} v(xfilter.zero)={vstart*vdd}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
set width=160
set failures = 0

* impedance with hold low
op
ac dec 10 10k 2g
let zmag = abs(v(vctrl))
let zphase = 180/pi*cph(v(vctrl))
let cvctrl = imag(1/v(vctrl))/(2*pi*frequency)
foreach freq 100k 1meg 4meg 20meg
  let zk = 1e99
  let zp = 1e99
  meas ac zk find zmag at=$freq
  meas ac zp find zphase at=$freq
  if zk > 1e90 or zp > 1e90
    set failures = 1
  else
    let z_kohm = zk/1e3
    let z_deg = zp
    echo "f = $freq"
    print z_kohm z_deg
  end
end
let chf = 1e99
meas ac chf find cvctrl at=1e9
if chf > 1e90
  set failures = 1
else
  let c_vctrl_1ghz_ff = chf*1e15
  print c_vctrl_1ghz_ff
end

* hold settling from each rail, vctrl and the C1 plate
foreach start 0 1
  alterparam vstart = $start
  reset
  tran 100p 2.5u
  let half = v(vdd)[0]/2
  let target = 1e99
  let settle = 1e99
  let settlez = 1e99
  let vfinal = 1e99
  let ihold = 1e99
  let irest = 1e99
  if $start = 0
    let target = half - 0.01
    meas tran settle  when v(vctrl)=$&target rise=1
    meas tran settlez when v(xfilter.zero)=$&target rise=1
  else
    let target = half + 0.01
    meas tran settle  when v(vctrl)=$&target fall=1
    meas tran settlez when v(xfilter.zero)=$&target fall=1
  end
  meas tran vfinal find v(vctrl) at=2.5u
  meas tran ihold avg i(vdd) from=2.4u to=2.5u
  meas tran irest avg i(vdd) from=0.2n to=0.9n
  if settle > 1e90 or settlez > 1e90 or vfinal > 1e90 or ihold > 1e90 or irest > 1e90
    set failures = 1
  else
    let settle_ns = (settle - 1e-9)*1e9
    let c1_settle_ns = (settlez - 1e-9)*1e9
    let final_error_mv = (vfinal - half)*1e3
    let divider_ua = (irest - ihold)*1e6
    echo "start_fraction_of_vdd = $start"
    print settle_ns c1_settle_ns final_error_mv divider_ua
  end
end
echo "failures = $failures"
.endc
.end
