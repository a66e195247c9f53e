* ----------------------------------------------------------------------------
* cells.spice  Parallel fingers, some identical and some not
* ----------------------------------------------------------------------------
.subckt pair a b g vdd vss
* two fingers, the second turned round with its areas
X0 a g b vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
* turned round with the same areas, so the larger one sits on b
X2 b g a vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
* another drain
X3 c g b vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
* another drain area
X4 a g b vss sg13_lv_nmos ad=0.9p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
* continued on a second line, with m set
X5 a g b vss sg13_lv_nmos ad=1.02p pd=6.68u
+ as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0 m=2
* three PMOS fingers, one in capitals
X6 a g vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.5p as=0.5p pd=3u ps=3u  $ first
X7 vdd g a vdd sg13_lv_pmos w=2u l=0.13u ad=0.5p as=0.5p pd=3u ps=3u
X8 A G VDD VDD sg13_lv_pmos W=2u L=0.13u AD=0.5p AS=0.5p PD=3u PS=3u
* a resistor and an own subcircuit
X9 a b vss rppd w=1u l=2u b=0
X10 a b inv
X11 a b inv
.ends pair

.subckt other a g b vss
X0 a g b vss sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
.ends other
