* ----------------------------------------------------------------------------
* charge_pump.sp  Current-steering charge pump with dummy follower
* ----------------------------------------------------------------------------
.subckt charge_pump up upb dn dnb en i_cp out vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
Xenable enb   en  vdd vss sg13g2_inv_1
XMnoff  ngate enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ takes i_cp with 10 mV drop
XMpoff  pgate en  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ parks the source mirror

* ----------------------------------------------------------------------------
* Sink reference
* ----------------------------------------------------------------------------
* Self-biased low-voltage cascode. The resistor drop holds the mirror drains
* near 0.2 V, so reference and pump see the same drain voltage despite the
* short-channel output conductance, and the sink still works at out = 0.3 V.
XRn   i_cp  ngate vss  rppd w=0.5u       l=7.5u b=0                                              $ 4 kOhm, 0.2 V at 50 uA
XMn1  nref  ngate vss  vss  sg13_lv_nmos w=10u  l=1u   ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ unit, 50 uA near weak inversion
XMnc1 ngate i_cp  nref vss  sg13_lv_nmos w=10u  l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ unit cascode

* ----------------------------------------------------------------------------
* Source reference
* ----------------------------------------------------------------------------
XMn3  nleg  ngate vss  vss  sg13_lv_nmos w=10u  l=1u   ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ one sink unit
XMnc3 pbias i_cp  nleg vss  sg13_lv_nmos w=10u  l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ one cascode unit
XRp   pgate pbias vss  rppd w=0.5u       l=7.5u b=0                                              $ 4 kOhm, 0.2 V at 50 uA
XMp1  pref  pgate vdd  vdd  sg13_lv_pmos w=20u  l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ unit, 50 uA at 0.55 V
XMpc1 pgate pbias pref vdd  sg13_lv_pmos w=20u  l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ unit cascode

* ----------------------------------------------------------------------------
* Pump currents
* ----------------------------------------------------------------------------
XMn2  nfoot ngate vss   vss sg13_lv_nmos w=50u  l=1u   ng=10 as=11p   ad=9.5p ps=64.4u  pd=53.8u   $ five units, 250 uA
XMnc2 nsink i_cp  nfoot vss sg13_lv_nmos w=50u  l=0.5u ng=10 as=11p   ad=9.5p ps=64.4u  pd=53.8u   $ five cascode units
XMp2  pfoot pgate vdd   vdd sg13_lv_pmos w=100u l=0.5u ng=20 as=20.5p ad=19p  ps=118.2u pd=107.6u  $ five units, 250 uA
XMpc2 psrc  pbias pfoot vdd sg13_lv_pmos w=100u l=0.3u ng=20 as=20.5p ad=19p  ps=118.2u pd=107.6u  $ five cascode units

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* Equal widths on both sides, so the gate feedthrough of up and dn cancels.
* The PFD must not let dnb fall before dn rises: the sink then runs dry
* and draws about 250 uA times the gap from out when dn turns on.
XMup  out   upb psrc  vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ 30 mV drop at out = 0.9 V
XMupd dummy up  psrc  vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ matches XMup
XMdn  out   dn  nsink vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ feedthrough matched to XMup
XMdnd dummy dnb nsink vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ matches XMdn

* ----------------------------------------------------------------------------
* Dummy follower
* ----------------------------------------------------------------------------
* Two unity-gain OTAs share the dummy node. The n-pair follows out above
* about 0.45 V and the p-pair below about 0.6 V.
XMnt  ntail ngate vss   vss sg13_lv_nmos w=10u l=1u   ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u  $ one unit, 50 uA tail
XMni1 nload out   ntail vss sg13_lv_nmos w=8u  l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ short, little load on out
XMni2 dummy dummy ntail vss sg13_lv_nmos w=8u  l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ matches XMni1
XMnl1 nload nload vdd   vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u  $ 25 uA mirror load
XMnl2 dummy nload vdd   vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u  $ matches XMnl1

XMpt  ptail pgate vdd   vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u  $ one unit, 50 uA tail
XMpi1 pload out   ptail vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ short, little load on out
XMpi2 dummy dummy ptail vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ matches XMpi1
XMpl1 pload pload vss   vss sg13_lv_nmos w=8u  l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ 25 uA mirror load
XMpl2 dummy pload vss   vss sg13_lv_nmos w=8u  l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ matches XMpl1

* The OTAs cannot carry a whole pump current. This capacitor holds the dummy
* through a few ns of one-sided pumping (about 0.1 V/ns). A longer one-sided
* pulse collapses the idle source and upsets the shared bias for some 20 ns.
XCdummy dummy vss cap_cmim w=36.46u l=36.46u  $ 2 pF
.ends charge_pump
