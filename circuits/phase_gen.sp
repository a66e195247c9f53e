* ----------------------------------------------------------------------------
* phase_gen.sp  Quadrature divider, phase buffers and taps
* ----------------------------------------------------------------------------
* One drawn cell. The tap on clk_0 feeds the TSPC chain, and each other phase
* carries a dummy tap with the same first-stage clock gates, so all four
* driver outputs see one load.

.include cml_div2.sp
.include phase_path.sp
.include phase_tap.sp

.subckt phase_gen vco_p vco_n i_div i_buf clk_0 clk_90 clk_180 clk_270 tap vdd vss

* ---- divider ---------------------------------------------------------------
xcml    vco_p vco_n i_p i_n q_p q_n i_div vdd vss cml_div2

* ---- phase paths -----------------------------------------------------------
* Each divider output pair drives one differential path, so every divider
* output sees one pair device.
xpathi  i_p i_n i_buf clk_0 clk_180 vdd vss   phase_path
xpathq  q_p q_n i_buf clk_90 clk_270 vdd vss  phase_path

* ---- tap and dummies -------------------------------------------------------
xtap0   clk_0 tap vdd vss               phase_tap
xtap90  clk_90 dummy90 vdd vss          phase_tap
xtap180 clk_180 dummy180 vdd vss        phase_tap
xtap270 clk_270 dummy270 vdd vss        phase_tap

* The dummies' gate loads copy the first TSPC stage's clock devices.
XLP90   vdd dummy90 vdd vdd   sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.31p ad=0.31p ps=2.48u pd=2.48u  $ 0.5u and 0.4u clock PMOS
XLN90   vss dummy90 vss vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ two 0.5u clock NMOS
XLP180  vdd dummy180 vdd vdd  sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.31p ad=0.31p ps=2.48u pd=2.48u
XLN180  vss dummy180 vss vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP270  vdd dummy270 vdd vdd  sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.31p ad=0.31p ps=2.48u pd=2.48u
XLN270  vss dummy270 vss vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends phase_gen
