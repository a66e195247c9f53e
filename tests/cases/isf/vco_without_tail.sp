* vco netlist with the tail device left out, for the device look-up
.subckt vco vctrl band0 band1 band2 band3 tail_gate outp outn vdd vss
XMn1 outp outn tail vss sg13_lv_nmos w=40u  l=0.13u ng=16
XMn2 outn outp tail vss sg13_lv_nmos w=40u  l=0.13u ng=16
XMp1 outp outn vdd  vdd sg13_lv_pmos w=120u l=0.13u ng=48
XMp2 outn outp vdd  vdd sg13_lv_pmos
+ w=120u l=0.13u ng=48
.ends vco
