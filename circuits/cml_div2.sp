* ----------------------------------------------------------------------------
* cml_div2.sp  CML divide-by-two with I and Q outputs
* ----------------------------------------------------------------------------
* The clock is AC-coupled. Each clock node is biased from the i_div diode
* through rppd, so the clock transistors are the latch tails themselves and
* the stack is only load, pair and clock device. Note that latch current
* rises with clock amplitude (1.09 mW at 0.8 Vpp, 1.20 mW at 0.9 Vpp).

.subckt cml_div2 inp inn ip in qp qn i_div vdd vss

* bias diode
XMB   i_div  i_div  vss    vss    sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 50 uA, mirrored 2:1 by each clock device at rest

* clock coupling and bias
* Bottom plates face the gates, so their parasitic stays off the tank.
XCP   inp    ckp                  cap_cmim     w=6u l=6u                                              $ 54 fF, 2.5x the gate node, 0.7 of the swing kept
XCN   inn    ckn                  cap_cmim     w=6u l=6u
XRP   i_div  ckp    vss           rppd         w=0.5u l=20u b=0                                       $ 10 kOhm, corner near 200 MHz
XRN   i_div  ckn    vss           rppd         w=0.5u l=20u b=0

* master latch, tracks while ckp is high
* 800 Ohm loads give 0.5 V of swing at tt. With 520 Ohm the hold loop gain
* fell below one and the divider stopped.
XM1   mtrack ckp    vss    vss    sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u  $ 0.6 mA average per latch at 0.9 Vpp clock
XM2   mhold  ckn    vss    vss    sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM3   in     qn     mtrack vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ switched fully by the other latch
XM4   ip     qp     mtrack vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM5   in     ip     mhold  vss    sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u  $ wide for hold gain at 0.45 V swing
XM6   ip     in     mhold  vss    sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XR1   vdd    ip     vss           rppd         w=2u l=6u b=0                                          $ 800 Ohm
XR2   vdd    in     vss           rppd         w=2u l=6u b=0

* slave latch, tracks while ckn is high
XM7   strack ckn    vss    vss    sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM8   shold  ckp    vss    vss    sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM9   qn     ip     strack vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM10  qp     in     strack vss    sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM11  qn     qp     shold  vss    sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM12  qp     qn     shold  vss    sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XR3   vdd    qp     vss           rppd         w=2u l=6u b=0
XR4   vdd    qn     vss           rppd         w=2u l=6u b=0

.ends cml_div2
