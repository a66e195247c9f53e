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
* Only prep drives the converter, which then inverts four times. Every
* divider output drives one ip and one in port, so the four divider outputs
* stay equally loaded.
XMB  i_buf i_buf vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ 12.5 uA
XMT  tail  i_buf vss   vss   sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u        $ 250 uA, 20x the diode
XM1  pren  ip    tail  vss   sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u        $ small, for divider hold gain at ss
XM2  prep  in    tail  vss   sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u        $ matches XM1
XR1  vdd   pren  vss         rppd         w=0.5u l=5u b=0                                              $ 2.7 kOhm, 0.65 V swing
XR2  vdd   prep  vss         rppd         w=0.5u l=5u b=0                                              $ matches XR1

* ----------------------------------------------------------------------------
* Coupling and self-biased inverter
* ----------------------------------------------------------------------------
* The inverter sits at its own threshold, so most of the pre-stage's offset
* is lost in the coupling. Its own threshold offset still reaches y as a DC
* shift, which the next stage reads on a slope of only about 10 mV/ps. At
* ss its gain at 2.4 GHz is below 2, so the stage after it is kept smaller.
XCC  prep  x                 cap_cmim     w=8u l=8u                                                    $ 96 fF, 0.9 of the swing reaches x
XR3  y     x     vss         rppd         w=0.5u l=6.3u b=11                                           $ 42 kOhm, folded to fit under XCC
XM3  y     x     vss   vss   sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u        $ 1.5x the next stage, for swing at y at ss
XM4  y     x     vdd   vdd   sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u    $ 1.5x NMOS puts the threshold at mid-supply

* ----------------------------------------------------------------------------
* Restoring inverters and driver
* ----------------------------------------------------------------------------
* The two middle stages bring y to full swing before the driver, because a
* stage fed a partial swing at ss switches faster one way and shifts the duty
* cycle. The driver PMOS is sized against the middle stage's PMOS so that
* rising and falling paths take equal time.
XM5  z     y     vss   vss   sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u        $ light load on y
XM6  z     y     vdd   vdd   sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u        $ 1.5x NMOS
XM7  w     z     vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u        $ fanout 2
XM8  w     z     vdd   vdd   sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u        $ 1.5x NMOS
XM9  op    w     vss   vss   sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u        $ 75 fF of serializer, wire and tap
XM10 op    w     vdd   vdd   sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u     $ 1.75x NMOS centres the duty cycle

.ends cml2cmos
