* ----------------------------------------------------------------------------
* tspc_div2.sp  True single-phase clock divide-by-two stage
* ----------------------------------------------------------------------------
.subckt tspc_div2 clk out outb vdd vss

* The core is sized for a clock load of 1.9 um of gate, about one
* sg13g2_inv_1, and still divides 4.5 GHz at ss. q is fed back as D, so the
* stage toggles on every rising clk edge and needs no reset.

* input latch, transparent while clk is low
XM1  p1    q     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ series pull-up with XM2
XM2  a     clk   p1    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ series pull-up with XM1
XM3  a     q     vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ single device, as fast as the PMOS pair

* precharged stage
XM4  b     clk   vdd   vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ precharge has a whole low phase
XM5  b     a     n2    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ evaluate pair, sets the highest frequency
XM6  n2    clk   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ evaluate pair, sets the highest frequency

* output latch
XM7  q     b     vdd   vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ rise of q matches the fall through XM8, XM9
XM8  q     clk   n3    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ series pull-down with XM9
XM9  n3    b     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ series pull-down with XM8

* output buffers
XM10 out   q     vdd   vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ 57 ps rise into one flip-flop clock and 10 fF
XM11 out   q     vss   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 47 ps fall into one flip-flop clock and 10 fF
XM12 outb  out   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ light load only
XM13 outb  out   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ light load only

.ends tspc_div2
