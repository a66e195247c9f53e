* lock: whole PLL on transistors from a preset band, vctrl and phase error
* ----------------------------------------------------------------------------
* lock.sp  Whole-loop lock transient at one corner
* ----------------------------------------------------------------------------
* The pump is held off while the VCO and dividers start, as in the
* controller's search, and is enabled at tenable, one reference cycle before
* the first counted edge. benches/lock.py first runs the deck with the pump
* off to find the band and vctrl of the corner (hold high, then vctrl preset
* by initial condition), and then once in pauses: the divided edges are found,
* and the reference is placed so that div leads it by the start error at the
* first counted edge.
*
* The same run then goes on into a reference outage. The reference is held
* at its level, and hold and pump_en are driven by the bench, not by the
* controller, at the reference watchdog's stated latency (vhold and vpump are
* PWL sources so that they change with real edges).

.include circuits/pll.sp
.include benches/serializer_load.sp

.param fref    = 150e6
.param tref    = {1/fref}
.param tedge   = 150p
.param tfirst  = 1
.param tenable = 1
.param tstop   = 14n
.param band    = 7
.param vstart  = {vdd/2}
.param vzero   = {vstart}
.param hold    = 0

* ---- supplies and bias ----------------------------------------------------
vdd     vdd 0 {vdd}
vser    vdd_ser 0 {vdd}
vss     vss 0 0
iibias  vdd ibias 50u
ribias  vdd ibias 1meg

* ---- reference: 50 ohm source, 150 ps edges -------------------------------
vref    ref_src 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
rref    ref_src ref_in 50
cpad    ref_in 0 150f

* ---- controller levels through 1 kOhm -------------------------------------
vb0     b0 0 {vdd*(band-2*floor(band/2))}
vb1     b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2     b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3     b3 0 {vdd*floor(band/8)}
rb0     b0 band0 1k
rb1     b1 band1 1k
rb2     b2 band2 1k
rb3     b3 band3 1k
ven     en_src 0 {vdd}
ren     en_src en 1k
vpump   pump_src 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
rpump   pump_src pump_en 1k
vhold   hold_src 0 pwl(0 {vdd*hold} 1 {vdd*hold})
rhold   hold_src hold 1k

* ---- macro and serializer loads -------------------------------------------
xpll    vdd vss ref_in ibias clk_0 clk_90 clk_180 clk_270
+       clk_ref div_out flag band0 band1 band2 band3 en pump_en hold pll
xser0   clk_0 vdd_ser vss   serializer_load
xser90  clk_90 vdd_ser vss  serializer_load
xser180 clk_180 vdd_ser vss serializer_load
xser270 clk_270 vdd_ser vss serializer_load
cdiv    div_out 0 5f
cflag   flag 0 5f

* ---- preset loop state and oscillator kick --------------------------------
.ic v(xpll.vctrl)={vstart} v(xpll.xfilter.zero)={vzero}
.ic v(xpll.vco_p)={vdd/2+0.1} v(xpll.vco_n)={vdd/2-0.1}

* Direct Newton and both gmin stepping methods fail on the whole loop's
* operating point at tt, ss and ff, and source stepping finds it. Going to
* source stepping at once gives the same solution, every node within 45 uV
* (held run, each corner), in 1 to 5 s instead of 12 to 14 s.
.option method=trap
.option gminsteps=0 noopiter
.tran 2p {tstop} 0 4p
.save v(clk_ref) v(div_out) v(flag) v(xpll.vctrl) v(vdd) i(vdd) v(clk_0) v(clk_90)
+ v(xpll.vco_p) v(xpll.vco_n)

* outage stress and the controller's ports
.save v(hold) v(pump_en) v(band0) v(band1) v(band2) v(band3)
+ v(xpll.xvco.gate1p) v(xpll.xvco.gate1n) v(xpll.xvco.gate2p) v(xpll.xvco.gate2n)
+ v(xpll.xvco.bank0p) v(xpll.xvco.bank0n) v(xpll.xvco.bank1p) v(xpll.xvco.bank1n)
+ v(xpll.xvco.bank2p) v(xpll.xvco.bank2n) v(xpll.xvco.bank3p) v(xpll.xvco.bank3n)
.end
