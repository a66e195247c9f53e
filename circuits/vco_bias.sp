* ----------------------------------------------------------------------------
* vco_bias.sp  Tail reference, gate filter and enable
* ----------------------------------------------------------------------------
.subckt vco_bias i_vco en tail_gate vdd vss

* reference
* The drain sits 0.3 V below the gate, near the tail's own drain voltage, so
* the mirror ratio holds although the tail has only about 0.1 V.
XMd dref  i_vco vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ same finger as the 368 um tail
XRd i_vco dref  vss rppd w=1u l=21.5u b=0   $ 5.6 kOhm

* gate filter
* The filter resistor sets the close-in noise of the tank, so R is kept low
* and C made large. R also turns any change of the tail's gate current into a
* slow change of tail current, which the VCO shows as a lag after vctrl moves.
* Time constant about 90 ns with the tail gate.
XRf i_vco tail_gate vss rppd w=4u l=57u b=0     $ 3.7 kOhm
XCf tail_gate vss cap_cmim w=120u l=120u        $ 21.6 pF

* enable
* With en low the reference gate is pulled to vss, and the tail gate follows
* through the filter.
Xinv enb en vdd vss sg13g2_inv_1
XMoff i_vco enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ takes the 50 uA below 20 mV

.ends vco_bias
