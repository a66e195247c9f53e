* ----------------------------------------------------------------------------
* vco_bias.sp  Tail reference diode, gate filter and enable
* ----------------------------------------------------------------------------
.subckt vco_bias i_vco en tail_gate vdd vss

* reference diode
XMd i_vco i_vco vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same finger as the 240 um tail

* gate filter
* The filter resistor sets the close-in noise of the tank, so R is kept near
* 15 kOhm and C made large. Time constant about 100 ns with the tail gate.
XRf i_vco tail_gate vss rppd w=1u l=57u b=0   $ 14.8 kOhm
XCf tail_gate vss cap_cmim w=60u l=60u        $ 5.4 pF

* enable
* With en low the diode node is pulled to vss, and the tail gate follows
* through the filter.
Xinv enb en vdd vss sg13g2_inv_1
XMoff i_vco enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ takes the 50 uA below 20 mV

.ends vco_bias
