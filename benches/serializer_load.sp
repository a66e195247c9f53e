* ----------------------------------------------------------------------------
* serializer_load.sp  Serializer clock input estimate, one phase
* ----------------------------------------------------------------------------
* The inverter is sized from its input charge over a full swing, which gave
* 1.65 fF per um of total width with its output loaded. 24 um gives 40 fF.

.subckt serializer_load in vdd vss
XMN  out in  vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8 as=2.18p ad=1.82p ps=15.6u pd=12.6u   $ 40 fF of gate with the PMOS
XMP  out in  vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=8 as=3.28p ad=2.74p ps=21.6u pd=17.4u  $ 1.5x NMOS, as in the kit inverters
XCW  in  vss         cparasitic   c=30f                                                     $ clock route to the serializer
XCO  out vss         cparasitic   c=20f                                                     $ next stage inside the serializer
.ends serializer_load
