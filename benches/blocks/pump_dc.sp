charge_pump alone: output current against output voltage
* ----------------------------------------------------------------------------
* pump_dc.sp  Pump current with up alone and dn alone, 0 to vdd
* ----------------------------------------------------------------------------
.include bias_gen.sp
.include charge_pump.sp

.param up_on = 1
.param dn_on = 0
.param vtop  = 1.2
.csparam vtop = {vtop}

* ---- supply and bias --------------------------------------------------------
vdd   vdd   0     {vdd}
ven   en_src 0    {vdd}
ren   en_src en   100
iref  vdd   ibias 50u
rref  vdd   ibias 1meg
xbias ibias en    i_cp ivco idiv ibuf vdd 0 bias_gen

* consumer diodes on the outputs not used here
xmvco ivco ivco 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmdiv idiv idiv 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmbuf ibuf ibuf 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ---- switch levels through kit inverters, as the PFD drives them -----------
vup   up_src  0 {vdd*(1-up_on)}
vupb  upb_src 0 {vdd*up_on}
vdn   dn_src  0 {vdd*(1-dn_on)}
vdnb  dnb_src 0 {vdd*dn_on}
rup   up_src  up_in  100
rupb  upb_src upb_in 100
rdn   dn_src  dn_in  100
rdnb  dnb_src dnb_in 100
xup   up  up_in  vdd 0 sg13g2_inv_4
xupb  upb upb_in vdd 0 sg13g2_inv_4
xdn   dn  dn_in  vdd 0 sg13g2_inv_4
xdnb  dnb dnb_in vdd 0 sg13g2_inv_4

* ---- pump with its output forced -------------------------------------------
xpump up upb dn dnb en i_cp out vdd 0 charge_pump
vout  out 0 0

.control
set wr_singlescale
set wr_vecnames
dc vout 0 $&vtop 0.05
let pump_a = i(vout)
wrdata pump_dc.txt pump_a
.endc
.end
