* ----------------------------------------------------------------------------
* phase_gen_flat.sp  Flat phase generator netlist for the deck writer tests
* ----------------------------------------------------------------------------
* Stands in for an extracted cell: one subcircuit with the ports of phase_gen,
* no subcircuits below it and inner nets named by the extractor.

.subckt phase_gen vco_p vco_n i_div i_buf clk_0 clk_90 clk_180 clk_270 tap vdd vss
XM1 a_12_40# vco_p a_3_7# vss sg13_lv_nmos w=6u l=0.13u ng=2
XM2 a_12_80# vco_n a_3_7# vss sg13_lv_nmos w=6u l=0.13u ng=2
XR1 vdd a_12_40# vss rppd w=2u l=6u b=0
XR2 vdd a_12_80# vss rppd w=2u l=6u b=0
XM3 clk_0 a_12_40# vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM4 clk_90 a_12_80# vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM5 clk_180 a_12_40# vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XM6 clk_270 a_12_80# vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XM7 tap clk_0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM8 a_3_7# i_div vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XM9 i_buf i_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
C1 a_12_40# vss 2.1f
C2 a_12_80# vss 2.3f
.ends phase_gen
