* ----------------------------------------------------------------------------
* bias_gen.sp  Bias mirror with four 50 uA outputs
* ----------------------------------------------------------------------------
.subckt bias_gen ibias en i_cp i_vco i_div i_buf vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* While disabled the ibias current flows to vss through XMnoff.
Xenable enb   en  vdd vss sg13g2_inv_1
XMnoff  ngate enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ takes ibias with 10 mV drop
XMpoff  pgate en  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ leakage only

* ----------------------------------------------------------------------------
* Input mirror
* ----------------------------------------------------------------------------
* Self-biased low-voltage cascode. The resistor drop holds both mirror drains
* near 0.2 V, so the two legs match despite the short-channel output
* conductance.
XRcas ibias ngate vss  rppd w=0.5u       l=7.5u b=0                                              $ 4 kOhm, 0.2 V at 50 uA
XMn1  nref  ngate vss  vss  sg13_lv_nmos w=10u  l=1u   ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ unit, 50 uA near weak inversion
XMnc1 ngate ibias nref vss  sg13_lv_nmos w=10u  l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ unit cascode
XMn2  nleg  ngate vss  vss  sg13_lv_nmos w=10u  l=1u   ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ matches XMn1
XMnc2 pgate ibias nleg vss  sg13_lv_nmos w=10u  l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ matches XMnc1

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
XMp0  pgate pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ long, 1 % over 0.4 to 0.8 V out
XMcp  i_cp  pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ matches XMp0
XMvco i_vco pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ matches XMp0
XMdiv i_div pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ matches XMp0
XMbuf i_buf pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ matches XMp0
.ends bias_gen
