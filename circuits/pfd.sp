* ----------------------------------------------------------------------------
* pfd.sp  Phase-frequency detector on kit flip-flops
* ----------------------------------------------------------------------------

.subckt pfd ref div up dn upb dnb vdd vss

* ---- state flip-flops -------------------------------------------------------
xref_ff  up_q up_qn ref vdd reset_b vdd vss  sg13g2_dfrbp_1
xdiv_ff  dn_q dn_qn div vdd reset_b vdd vss  sg13g2_dfrbp_1

* ---- both-high C-element ----------------------------------------------------
* The kit flip-flop needs about 240 ps from RESET_B to Q, more than the whole
* pulse budget, so the outputs are blanked by a delayed copy of both instead
* of waiting for Q. both rises when both Q_N are low and falls only when both
* are high again, so the reset is held until the slower flip-flop has cleared.
xmcp1  both_p  up_qn   vdd     vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ series pull-up, fast rise into the delay driver
xmcp2  both    dn_qn   both_p  vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
xmcn1  both_n  up_qn   vss     vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ series pull-down, both Q_N high
xmcn2  both    dn_qn   both_n  vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmckp  both    reset_b vdd     vdd sg13_lv_pmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
xmckn  both    reset_b vss     vss sg13_lv_nmos w=0.3u l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreset reset_b both vdd vss                  sg13g2_inv_1

* ---- blanking delay ---------------------------------------------------------
* The blanking delay sets the minimum pulse and is mostly an rppd into a MOS
* gate capacitor. Its delay moves only about 8 % over the corners, because
* the rppd moves with the passives while the MOS capacitance and threshold
* move the other way with the transistors. A cap_cmim moves with the rppd
* and gave 1.3 times the typical delay at ss.
xdrive  both_d1 both vdd vss                 sg13g2_inv_2
xr1     both_d1 both_rc vss rppd w=0.5u l=10.5u b=0                                                     $ about 5.5 kOhm, trims the pulse
xmcap   vss     both_rc vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ about 23 fF in inversion
xsense  blank   both_rc vdd vss              sg13g2_inv_2

* ---- set delay --------------------------------------------------------------
* Two inverters delay Q_N into the gating only. Their gate delay cancels the
* gate delay of the C-element and sense inverter in the pulse width, so that
* the narrower pulse stays within 200 +- 20 ps over the corners.
xup_d1  up_qd1 up_qn  vdd vss                sg13g2_inv_1
xup_d2  up_qd  up_qd1 vdd vss                sg13g2_inv_1
xdn_d1  dn_qd1 dn_qn  vdd vss                sg13g2_inv_1
xdn_d2  dn_qd  dn_qd1 vdd vss                sg13g2_inv_1

* ---- gated state ------------------------------------------------------------
* up_g is up_q and not blank, written as a NOR of the delayed Q_N and blank.
xmgu1  up_g_p  up_qd   vdd     vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ series pair doubled for the rising edge
xmgu2  up_g    blank   up_g_p  vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
xmgu3  up_g    up_qd   vss     vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmgu4  up_g    blank   vss     vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmgd1  dn_g_p  dn_qd   vdd     vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
xmgd2  dn_g    blank   dn_g_p  vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
xmgd3  dn_g    dn_qd   vss     vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xmgd4  dn_g    blank   vss     vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ---- up and upb, make before break -----------------------------------------
* The pump's source pair is PMOS (XMup on upb, XMupd on up), so up and upb
* must never be high together. Two inverters make up and a pass gate and one
* inverter make upb, with edges matched to a few ps. The drivers are then
* skewed to fall faster than they rise, so on every edge the falling output
* crosses vdd/2 about 10 ps (ff) to 25 ps (ss) before the rising one.
xmu1n  up_a    up_g    vss     vss sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmu1p  up_a    up_g    vdd     vdd sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmu2n  up      up_a    vss     vss sg13_lv_nmos w=4.8u  l=0.13u ng=2 as=1.632p ad=0.816p ps=10.96u pd=5.48u  $ strong fall, 32 um switch gate
xmu2p  up      up_a    vdd     vdd sg13_lv_pmos w=7.2u  l=0.13u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u  $ weak rise
xmutn  up_t    vdd     up_g    vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u  pd=1.78u  $ narrow, slows the falling edge to match up_a
xmutp  up_t    vss     up_g    vdd sg13_lv_pmos w=1.8u  l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u  pd=4.28u
xmu3n  upb     up_t    vss     vss sg13_lv_nmos w=4.8u  l=0.13u ng=2 as=1.632p ad=0.816p ps=10.96u pd=5.48u  $ as xmu2n
xmu3p  upb     up_t    vdd     vdd sg13_lv_pmos w=7.2u  l=0.13u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u

* ---- dn and dnb, make before break -----------------------------------------
* The sink pair is NMOS (XMdn on dn, XMdnd on dnb), so dn and dnb must never
* be low together, and the drivers are skewed the other way. The first
* inverter is a little wider than on the up side, so that dn rises with upb
* falling and the pump's two output switches turn on together.
xmd1n  dn_a    dn_g    vss     vss sg13_lv_nmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u  pd=2.92u  $ trims dn rising to upb falling
xmd1p  dn_a    dn_g    vdd     vdd sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmd2n  dn      dn_a    vss     vss sg13_lv_nmos w=3.3u  l=0.13u ng=2 as=1.122p ad=0.561p ps=7.96u  pd=3.98u  $ weak fall
xmd2p  dn      dn_a    vdd     vdd sg13_lv_pmos w=9.3u  l=0.13u ng=2 as=3.162p ad=1.581p ps=19.96u pd=9.98u  $ strong rise, 32 um switch gate
xmdtn  dn_t    vdd     dn_g    vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u  pd=1.78u
xmdtp  dn_t    vss     dn_g    vdd sg13_lv_pmos w=1.8u  l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u  pd=4.28u
xmd3n  dnb     dn_t    vss     vss sg13_lv_nmos w=3.3u  l=0.13u ng=2 as=1.122p ad=0.561p ps=7.96u  pd=3.98u  $ as xmd2n
xmd3p  dnb     dn_t    vdd     vdd sg13_lv_pmos w=9.3u  l=0.13u ng=2 as=3.162p ad=1.581p ps=19.96u pd=9.98u
.ends pfd
