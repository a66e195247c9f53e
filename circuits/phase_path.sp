* ----------------------------------------------------------------------------
* phase_path.sp  Differential phase path: CML buffer and cross-coupled converter
* ----------------------------------------------------------------------------
* One path a divider output pair. op follows ip and on follows in, so the I
* path gives clk_0 and clk_180 and the Q path clk_90 and clk_270. The two
* paths share one i_buf line, so each diode carries 25 uA.

.subckt phase_path ip in i_buf op on vdd vss

* ----------------------------------------------------------------------------
* CML buffer
* ----------------------------------------------------------------------------
* cn falls when ip rises.
XMB  i_buf i_buf vss  vss  sg13_lv_nmos w=2u   l=0.5u  ng=1     $ 25 uA, 1 um2
XMT  tail  i_buf vss  vss  sg13_lv_nmos w=80u  l=0.5u  ng=16    $ 1 mA, 40x the diode
XM1  cn    ip    tail vss  sg13_lv_nmos w=6u   l=0.13u ng=3     $ larger pairs slow the extracted divider at ss
XM2  cp    in    tail vss  sg13_lv_nmos w=6u   l=0.13u ng=3     $ matches XM1
XR1  vdd   cn    vss       rppd         w=2u   l=6u    b=0      $ 800 Ohm
XR2  vdd   cp    vss       rppd         w=2u   l=6u    b=0      $ matches XR1

* ----------------------------------------------------------------------------
* Coupling and first stage, biased from the path's own output
* ----------------------------------------------------------------------------
* Each chain's input is biased through 20 kOhm from the clock it makes, three
* inversions on, rather than from its first stage. The mean of op then sets
* the first stage's operating point, so a threshold offset anywhere in the
* chain moves op's duty cycle by about a quarter of what it would alone, at
* the cost of a common-mode settling of about 3 ns. The resistor must stay
* at 20 kOhm or more: with 10 kOhm the three stages and the resistor ring on
* their own at ss and the clocks stop.
XCA  cn    xa               cap_cmim      w=10u  l=10u            $ 150 fF, 0.7 of the swing reaches xa
XCB  cp    xb               cap_cmim      w=10u  l=10u            $ matches XCA
XRA  op    xa    vss        rppd          w=0.5u l=6.3u  b=5      $ 20 kOhm
XRB  on    xb    vss        rppd          w=0.5u l=6.3u  b=5      $ matches XRA
XN1A a1    xa    vss   vss  sg13_lv_nmos  w=5u   l=0.2u  ng=2     $ 1 um2; at 0.26 um the ss corner settled too slowly
XP1A a1    xa    vdd   vdd  sg13_lv_pmos  w=14.1u l=0.2u  ng=6     $ sets op's mean, centred on the extracted cell at tt, ss and ff
XN1B b1    xb    vss   vss  sg13_lv_nmos  w=5u   l=0.2u  ng=2     $ matches XN1A
XP1B b1    xb    vdd   vdd  sg13_lv_pmos  w=14.1u l=0.2u  ng=6     $ matches XP1A

* ----------------------------------------------------------------------------
* Second stage and driver
* ----------------------------------------------------------------------------
* PMOS fingers of 2 to 2.5 um: the kit draws length once a finger, and at
* 0.13 um a PMOS's length term leads the delay spread.
XN2A a2    a1    vss   vss  sg13_lv_nmos  w=4u   l=0.13u ng=2     $ fanout 2
XP2A a2    a1    vdd   vdd  sg13_lv_pmos  w=6u   l=0.13u ng=3     $ 1.5x NMOS
XN2B b2    b1    vss   vss  sg13_lv_nmos  w=4u   l=0.13u ng=2     $ matches XN2A
XP2B b2    b1    vdd   vdd  sg13_lv_pmos  w=6u   l=0.13u ng=3     $ matches XP2A
XN3A op    a2    vss   vss  sg13_lv_nmos  w=8u   l=0.13u ng=4     $ 85 fF of serializer, route and tap
XP3A op    a2    vdd   vdd  sg13_lv_pmos  w=14u  l=0.13u ng=7     $ 1.75x NMOS centres the duty cycle
XN3B on    b2    vss   vss  sg13_lv_nmos  w=8u   l=0.13u ng=4     $ matches XN3A
XP3B on    b2    vdd   vdd  sg13_lv_pmos  w=14u  l=0.13u ng=7     $ matches XP3A

* ----------------------------------------------------------------------------
* Cross-coupling
* ----------------------------------------------------------------------------
* A quarter-width inverter pair joins the chains after the second stage and
* at the outputs, so each pair of nodes crosses together. None sits on the
* first stage: at ss its partial swing could not overturn a pair there, and
* the chains stopped.
XN2X b2    a2    vss   vss  sg13_lv_nmos  w=1u   l=0.13u ng=1     $ a quarter of stage 2
XP2X b2    a2    vdd   vdd  sg13_lv_pmos  w=1.5u l=0.13u ng=1     $ 1.5x NMOS
XN2Y a2    b2    vss   vss  sg13_lv_nmos  w=1u   l=0.13u ng=1     $ matches XN2X
XP2Y a2    b2    vdd   vdd  sg13_lv_pmos  w=1.5u l=0.13u ng=1     $ matches XP2X
XN3X on    op    vss   vss  sg13_lv_nmos  w=2u   l=0.13u ng=1     $ a quarter of the driver
XP3X on    op    vdd   vdd  sg13_lv_pmos  w=3.5u l=0.13u ng=2     $ 1.75x NMOS
XN3Y op    on    vss   vss  sg13_lv_nmos  w=2u   l=0.13u ng=1     $ matches XN3X
XP3Y op    on    vdd   vdd  sg13_lv_pmos  w=3.5u l=0.13u ng=2     $ matches XP3X

.ends phase_path
