tspc_div2 chain behind the phase tap: toggle limit of each stage
* ----------------------------------------------------------------------------
* tspc_chain.sp  Four TSPC stages from clk_0 through the tap, at fin
* ----------------------------------------------------------------------------
* clk_0 comes from a 100 Ohm source with edges of a fifth of the period (at
* most 40 ps) and carries the serializer load, as in the PLL. Each stage is
* clocked by the stage before it, the first by the tap, and the last drives
* the PFD's div input.
.include phase_tap.sp
.include tspc_div2.sp
.include serializer_load.sp

.param fin    = 2.4g
.param cycles = 80
.param tedge  = {min(40p, 0.2/fin)}
.csparam tstop_value = {cycles/fin}
.csparam tstep_value = {1/(30*fin)}

vdd   vdd    0 {vdd}
vser  vdd_ser 0 {vdd}
vclk  source 0 pulse(0 {vdd} {0.5/fin} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rclk  source clk_0 100
xser  clk_0 vdd_ser 0 serializer_load

xtap  clk_0 tap vdd 0 phase_tap
xw_tap tap 0 cparasitic c=5f
xdiv1 tap  div2 div2b  vdd 0 tspc_div2
xdiv2 div2 div4 div4b  vdd 0 tspc_div2
xdiv3 div4 div8 div8b  vdd 0 tspc_div2
xdiv4 div8 div_out div16b vdd 0 tspc_div2
xw_div div_out 0 cparasitic c=10f

* PFD div input
xpfd  pfd_q pfd_qb div_out pfd_qb vdd vdd 0 sg13g2_dfrbp_1

* Direct Newton and both gmin stepping methods fail on this deck's operating
* point at tt, and source stepping finds it. Going to source stepping at once
* gave waveforms within 5 mV of it at tt, and the run 4.2 s instead of 5.3 s.
.option method=trap
.option gminsteps=0 noopiter
.control
set wr_singlescale
set wr_vecnames
tran $&tstep_value $&tstop_value 0 $&tstep_value
let tap_v = v(tap)
let div2_v = v(div2)
let div4_v = v(div4)
let div8_v = v(div8)
let div16_v = v(div_out)
wrdata tspc_chain.txt tap_v div2_v div4_v div8_v div16_v
.endc
.end
