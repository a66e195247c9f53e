* ----------------------------------------------------------------------------
* unclassified.spice  Synthetic phase generator with one unclassified device
* ----------------------------------------------------------------------------
* X23 has its gate on the first stage output and its channel on a net of
* no stage.
.subckt phase_gen vco_p vco_n i_div i_buf clk_0 clk_90 clk_180 clk_270 tap vdd vss
X0 xcml_mtrack xcml_ckp vss vss sg13_lv_nmos w=3u l=0.13u pre_layout=0
X1 i_div i_div vss vss sg13_lv_nmos w=3u l=0.13u pre_layout=0
X2 vdd i_p vss rppd l=6u w=2u b=0
X3 vco_p xcml_ckp cap_cmim l=6u w=6u
X4 xpathi_tail i_buf vss vss sg13_lv_nmos w=5u l=0.5u pre_layout=0
X5 xpathq_cp q_n xpathq_tail vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X6 vdd xpathi_cn vss rppd l=6u w=2u b=0
X7 xpathi_cn xpathi_xa cap_cmim l=10u w=10u
X8 xpathq_b1 xpathq_xb vss rppd l=6.3u w=0.5u b=5
X9 xpathi_a1 xpathi_xa vss vss sg13_lv_nmos w=2.5u l=0.2u pre_layout=0
X10 vdd xpathq_xb xpathq_b1 vdd sg13_lv_pmos w=2.5u l=0.2u pre_layout=0
X11 vss xpathi_b1 xpathi_b2 vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X12 xpathq_a2 xpathq_a1 vdd vdd sg13_lv_pmos w=3u l=0.13u pre_layout=0
X13 clk_180 xpathi_b2
+ vss vss sg13_lv_nmos w=2u
+ l=0.13u pre_layout=0
X14 vdd xpathq_a2 clk_90 vdd sg13_lv_pmos w=3.5u l=0.13u pre_layout=0
X15 vss xpathi_a2 xpathi_b2 vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X16 xpathq_a2 xpathq_b2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
X17 clk_270 clk_90 vss vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X18 vdd clk_0 clk_180 vdd sg13_lv_pmos w=1.75u l=0.13u pre_layout=0
X19 tap clk_0 vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X20 vdd clk_90 dummy90 vdd sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
X21 vss dummy180 vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X22 vdd dummy270 vdd vdd sg13_lv_pmos w=0.9u l=0.13u pre_layout=0
X23 vdd xpathi_a1 xpathi_zz vdd sg13_lv_pmos w=1u l=0.13u pre_layout=0
Cw0 clk_0 clk_180 1.17e-15
Cw1 clk_0 vss 2.7e-15
.ends phase_gen

* bias_gen
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends sg13g2_inv_1

.subckt bias_gen ibias en i_cp i_vco i_div i_buf vdd vss
Xenable enb en vdd vss sg13g2_inv_1
XRcas ibias ngate vss rppd w=0.5u l=7.5u b=0
XMp0 pgate pgate vdd vdd sg13_lv_pmos w=20u l=2u
+ ng=4 mm_ok=1
XCw ngate vss cparasitic c=5f
.ends bias_gen
