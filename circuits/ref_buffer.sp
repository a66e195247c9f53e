* ----------------------------------------------------------------------------
* ref_buffer.sp  Two-inverter squaring buffer for the reference
* ----------------------------------------------------------------------------
.subckt ref_buffer in out vdd vss

* input inverter
XM1 mid in  vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u $ twice the NMOS, threshold near vdd/2 for a sine input
XM2 mid in  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u $ fan-out of about three into XM3, XM4

* output inverter
XM3 out mid vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 40 ps rise at ss into three flip-flop clocks and 20 fF
XM4 out mid vss vss sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u $ 40 ps fall at ss into three flip-flop clocks and 20 fF

.ends ref_buffer
