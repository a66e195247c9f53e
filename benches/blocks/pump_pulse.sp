charge_pump alone: idle-side collapse and recovery after one-sided pulses
* ----------------------------------------------------------------------------
* pump_pulse.sp  Pump current after one-sided pulses of 1, 3, 10 and 40 ns
* ----------------------------------------------------------------------------
* The output is held at vout. Each one-sided pulse (up alone, then later dn
* alone) is followed by 25 ns with both sides on, in which the net current
* shows the idle side coming back, and by 15 ns with both off.
.include bias_gen.sp
.include charge_pump.sp

.param vout = 0.6

* ---- supply and bias --------------------------------------------------------
vdd   vdd    0     {vdd}
ven   en_src 0     {vdd}
ren   en_src en    100
iref  vdd    ibias 50u
rref  vdd    ibias 1meg
xbias ibias  en    i_cp ivco idiv ibuf vdd 0 bias_gen

* consumer diodes on the outputs not used here
xmvco ivco ivco 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmdiv idiv idiv 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmbuf ibuf ibuf 0 0 sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ---- switch drive, 60 ps edges through kit inverters ------------------------
* Up alone from 5, 46, 89 and 139 ns, then dn alone from 219, 260, 303 and 353 ns.
vup  up_src 0 pwl(
+ 0 0  5n 0  5.06n {vdd}  31n {vdd}
+ 31.06n 0  46n 0  46.06n {vdd}  74n {vdd}
+ 74.06n 0  89n 0  89.06n {vdd}  124n {vdd}
+ 124.06n 0  139n 0  139.06n {vdd}  204n {vdd}
+ 204.06n 0  220n 0  220.06n {vdd}  245n {vdd}
+ 245.06n 0  263n 0  263.06n {vdd}  288n {vdd}
+ 288.06n 0  313n 0  313.06n {vdd}  338n {vdd}
+ 338.06n 0  393n 0  393.06n {vdd}  418n {vdd}
+ 418.06n 0
+ )
vupb upb_src 0 pwl(
+ 0 {vdd}  5n {vdd}  5.06n 0  31n 0
+ 31.06n {vdd}  46n {vdd}  46.06n 0  74n 0
+ 74.06n {vdd}  89n {vdd}  89.06n 0  124n 0
+ 124.06n {vdd}  139n {vdd}  139.06n 0  204n 0
+ 204.06n {vdd}  220n {vdd}  220.06n 0  245n 0
+ 245.06n {vdd}  263n {vdd}  263.06n 0  288n 0
+ 288.06n {vdd}  313n {vdd}  313.06n 0  338n 0
+ 338.06n {vdd}  393n {vdd}  393.06n 0  418n 0
+ 418.06n {vdd}
+ )
vdn  dn_src 0 pwl(
+ 0 0  6n 0  6.06n {vdd}  31n {vdd}
+ 31.06n 0  49n 0  49.06n {vdd}  74n {vdd}
+ 74.06n 0  99n 0  99.06n {vdd}  124n {vdd}
+ 124.06n 0  179n 0  179.06n {vdd}  204n {vdd}
+ 204.06n 0  219n 0  219.06n {vdd}  245n {vdd}
+ 245.06n 0  260n 0  260.06n {vdd}  288n {vdd}
+ 288.06n 0  303n 0  303.06n {vdd}  338n {vdd}
+ 338.06n 0  353n 0  353.06n {vdd}  418n {vdd}
+ 418.06n 0
+ )
vdnb dnb_src 0 pwl(
+ 0 {vdd}  6n {vdd}  6.06n 0  31n 0
+ 31.06n {vdd}  49n {vdd}  49.06n 0  74n 0
+ 74.06n {vdd}  99n {vdd}  99.06n 0  124n 0
+ 124.06n {vdd}  179n {vdd}  179.06n 0  204n 0
+ 204.06n {vdd}  219n {vdd}  219.06n 0  245n 0
+ 245.06n {vdd}  260n {vdd}  260.06n 0  288n 0
+ 288.06n {vdd}  303n {vdd}  303.06n 0  338n 0
+ 338.06n {vdd}  353n {vdd}  353.06n 0  418n 0
+ 418.06n {vdd}
+ )
rup   up_src  up_in  100
rupb  upb_src upb_in 100
rdn   dn_src  dn_in  100
rdnb  dnb_src dnb_in 100
xupb  upb up_in  vdd 0 sg13g2_inv_4
xup   up  upb_in vdd 0 sg13g2_inv_4
xdnb  dnb dn_in  vdd 0 sg13g2_inv_4
xdn   dn  dnb_in vdd 0 sg13g2_inv_4

* ---- pump with its output held ---------------------------------------------
xpump up upb dn dnb en i_cp out vdd 0 charge_pump
rout  out out_force 10
vout  out_force 0 {vout}

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 20p 433n 0 50p
let pump_a = i(vout)
let up_v = v(up)
let dn_v = v(dn)
wrdata pump_pulse.txt pump_a up_v dn_v
.endc
.end
