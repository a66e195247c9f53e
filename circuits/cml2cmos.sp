* ----------------------------------------------------------------------------
* cml2cmos.sp  CML to CMOS clock buffer, AC-coupled
* ----------------------------------------------------------------------------
* The four buffers share one i_buf line, so each diode carries 12.5 uA. A
* buffer fed alone from 50 uA would run its pre-stage at four times the
* current.

.subckt cml2cmos ip in i_buf op vdd vss

* ----------------------------------------------------------------------------
* Differential pre-stage
* ----------------------------------------------------------------------------
* Only pren drives the converter. Every divider output drives one ip and
* one in port, so the four divider outputs stay equally loaded.
XMB  i_buf i_buf vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 12.5 uA
XMT  tail  i_buf vss   vss   sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u    $ 250 uA, 20x the diode
XM1  pren  ip    tail  vss   sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ small, for divider hold gain at ss
XM2  prep  in    tail  vss   sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XR1  vdd   pren  vss         rppd         w=0.5u l=5u b=0                                          $ 2.7 kOhm, 0.65 V swing
XR2  vdd   prep  vss         rppd         w=0.5u l=5u b=0

* ----------------------------------------------------------------------------
* Coupling and self-biased inverter
* ----------------------------------------------------------------------------
* The inverter sits at its own threshold, so its offset cannot move the
* crossing. It needs the full pre-stage swing, because near threshold its
* small-signal gain at 2.4 GHz is only about 2 (1.3 at ss).
XCC  pren  x                 cap_cmim     w=8u l=8u                                                $ 96 fF, 0.9 of the swing reaches x
XR3  y     x     vss         rppd         w=0.5u l=20u b=3                                         $ 42 kOhm, high-pass corner far below 2.1 GHz
XM3  y     x     vss   vss   sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ fanout 2 into the next stage
XM4  y     x     vdd   vdd   sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u    $ 1.5x NMOS puts the threshold at mid-supply

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
XM5  z     y     vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ fanout 2
XM6  z     y     vdd   vdd   sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM7  op    z     vss   vss   sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u    $ 75 fF of serializer, wire and tap
XM8  op    z     vdd   vdd   sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u

.ends cml2cmos
