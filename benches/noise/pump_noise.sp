charge_pump noise: output current noise with up and dn both on
* ----------------------------------------------------------------------------
* pump_noise.sp  Pump output current noise at the locked vctrl
* ----------------------------------------------------------------------------
* Both switches are held on, as in the PFD's reset pulse, and the output sits
* at vout. The current through vout is read as a voltage by hsense (1 V/A), so
* the noise of v(sense) is the pump's output current noise in A/rtHz.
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

* ---- both switches on through kit inverters ---------------------------------
vup   up_src  0 0
vupb  upb_src 0 {vdd}
vdn   dn_src  0 0
vdnb  dnb_src 0 {vdd}
rup   up_src  up_in  100
rupb  upb_src upb_in 100
rdn   dn_src  dn_in  100
rdnb  dnb_src dnb_in 100
xup   up  up_in  vdd 0 sg13g2_inv_4
xupb  upb upb_in vdd 0 sg13g2_inv_4
xdn   dn  dn_in  vdd 0 sg13g2_inv_4
xdnb  dnb dnb_in vdd 0 sg13g2_inv_4

* ---- pump with its output held ----------------------------------------------
xpump  up upb dn dnb en i_cp out vdd 0 charge_pump
vout   out   0 dc {vout} ac 1
hsense sense 0 vout 1

.control
set wr_singlescale
set wr_vecnames
op
let net_ua = i(vout)*1e6
echo "pump_net_ua = $&net_ua"
noise v(sense) vout dec 10 10k 1g
setplot noise1
let current_a2 = onoise_spectrum^2
wrdata pump_noise.txt current_a2
.endc
.end
