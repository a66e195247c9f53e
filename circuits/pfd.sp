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
xmcp1  both_p up_qn vdd    vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u  $ series pull-up, both Q high
xmcp2  both   dn_qn both_p vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xmcn1  both_n up_qn vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ series pull-down, both Q low
xmcn2  both   dn_qn both_n vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
xmckp  both   reset_b vdd  vdd sg13_lv_pmos w=0.3u l=1u    ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u $ weak keeper
xmckn  both   reset_b vss  vss sg13_lv_nmos w=0.3u l=1u    ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
xreset reset_b both vdd vss                  sg13g2_inv_1

* ---- blanking delay ---------------------------------------------------------
* The blanking delay sets the minimum pulse. Part of it is an rppd and
* cap_cmim stage, which moves less over corners than gate delay. Cancelling
* gate delay with a delay cell on Q_N was tried and dropped, because at ss
* with the pump load it let the pulse vanish at zero skew.
xdrive  both_d1 both vdd vss                 sg13g2_inv_1
xr1     both_d1 both_rc vss rppd w=0.5u l=4u b=0     $ about 2 kOhm, trims the pulse
xc1     both_rc vss cap_cmim w=2u l=2u               $ about 6 fF
xsense  blank both_rc vdd vss                sg13g2_inv_1

* ---- gated state ------------------------------------------------------------
* up_g is up_q and not blank, written as a NOR of Q_N and blank.
xmgu1  up_g_p up_qn vdd    vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u  $ series pair doubled for the rising edge
xmgu2  up_g   blank up_g_p vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
xmgu3  up_g   up_qn vss    vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xmgu4  up_g   blank vss    vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xmgd1  dn_g_p dn_qn vdd    vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
xmgd2  dn_g   blank dn_g_p vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
xmgd3  dn_g   dn_qn vss    vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xmgd4  dn_g   blank vss    vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u

* ---- up and upb, edges aligned ---------------------------------------------
* Two inverters make up, and a pass gate and one inverter make upb. The pass
* gate is sized so that upb crosses within 15 ps of up on both edges.
xmu1n  up_a  up_g vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ fan-out of four into the driver
xmu1p  up_a  up_g vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xmu2n  up    up_a vss  vss sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36e-12 ad=6.8e-13 ps=9.36u pd=4.68u  $ 32 um pump switch gate, about 80 fF
xmu2p  up    up_a vdd  vdd sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72e-12 ad=1.36e-12 ps=16.68u pd=8.68u
xmutn  up_t  vdd  up_g vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u  $ always on, matches one inverter
xmutp  up_t  vss  up_g vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88u pd=3.88u
xmu3n  upb   up_t vss  vss sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36e-12 ad=6.8e-13 ps=9.36u pd=4.68u  $ same pump load
xmu3p  upb   up_t vdd  vdd sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72e-12 ad=1.36e-12 ps=16.68u pd=8.68u

* ---- dn and dnb, edges aligned ---------------------------------------------
xmd1n  dn_a  dn_g vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
xmd1p  dn_a  dn_g vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u
xmd2n  dn    dn_a vss  vss sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36e-12 ad=6.8e-13 ps=9.36u pd=4.68u
xmd2p  dn    dn_a vdd  vdd sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72e-12 ad=1.36e-12 ps=16.68u pd=8.68u
xmdtn  dn_t  vdd  dn_g vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u
xmdtp  dn_t  vss  dn_g vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88u pd=3.88u
xmd3n  dnb   dn_t vss  vss sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36e-12 ad=6.8e-13 ps=9.36u pd=4.68u
xmd3p  dnb   dn_t vdd  vdd sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72e-12 ad=1.36e-12 ps=16.68u pd=8.68u
.ends pfd
