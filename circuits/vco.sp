* ----------------------------------------------------------------------------
* vco.sp  Complementary LC VCO with varactor slices and bank
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Coil
* ----------------------------------------------------------------------------
* The PDK has no inductor model, so the coil is a pi model with estimated
* values. Rs gives a Q of 11 at 4.8 GHz with the shunt branches in place.
* Cox is the oxide capacitance under each half of the winding and Rsub the
* substrate spreading resistance below it.
.subckt coil_2n outp outn vss
Ls    outp  mid   2n       $ differential inductance
Rs    mid   outn  4.9      $ Q 11 at 4.8 GHz
Coxp  outp  subp  40f      $ half winding over substrate
Coxn  outn  subn  40f
Rsubp subp  vss   150      $ about a tenth of the coil loss
Rsubn subn  vss   150
.ends coil_2n

* ----------------------------------------------------------------------------
* VCO
* ----------------------------------------------------------------------------
.subckt vco vctrl band0 band1 band2 band3 tail_gate outp outn vdd vss

* tank
Xcoil outp outn vss coil_2n
XCfix outp outn cap_cmim w=9.4u l=9.4u     $ 134 fF, sets the top of band 0

* cross-coupled pairs
* Wide pairs are needed because the lv thresholds leave the tail only 60 to
* 90 mV at 1.2 V. Their capacitance takes much of the fixed tank share.
XMn1 outp outn tail vss sg13_lv_nmos w=40u  l=0.13u ng=16 as=8.35p  ad=7.6p  ps=51.68u pd=46.08u
XMn2 outn outp tail vss sg13_lv_nmos w=40u  l=0.13u ng=16 as=8.35p  ad=7.6p  ps=51.68u pd=46.08u
XMp1 outp outn vdd  vdd sg13_lv_pmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.8u pd=138.2u
XMp2 outn outp vdd  vdd sg13_lv_pmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.8u pd=138.2u

* tail
* The tail node rests near 0.1 V, so the reference in vco_bias is held at a
* similar drain voltage and the 46:1 ratio sets the current where headroom allows.
XMtail tail tail_gate vss vss sg13_lv_nmos w=368u l=0.5u ng=184 as=70.52p ad=69.92p ps=442.5u pd=437.9u $ 46 x the reference, 2.3 mA

* The tail's gate draws a DC current that follows the 2f0 swing on its drain,
* and its filter turned every change of amplitude after a vctrl step into a
* drift of the tail current over some 100 ns. The capacitor shorts that swing.
XCtail tail vss cap_cmim w=36.5u l=36.5u   $ 2 pF, 8 Ohm at 9.6 GHz against the tail's 65 Ohm

* ----------------------------------------------------------------------------
* Varactor slices
* ----------------------------------------------------------------------------
* Each gate is AC-coupled to the tank and held at its own DC level, while the
* source and drain sit on vctrl, so the slices invert at staggered vctrl and
* the gain stays flat. Frequency rises with vctrl. The gate peak is the level
* plus the coupled swing and must stay within 1.26 V of vctrl at 0.3 V, so the
* slice at vdd takes a weak coupling capacitor and the larger slice sits lower.

* The gate resistors and the string set how fast a gate returns to its level
* after vctrl moves, because the varactor carries part of each vctrl step onto
* its gate. Slice 2 returns in about 5 ns and slice 1 in about 1.5 ns, well
* above the 2.5 to 6 MHz loop bandwidth. Lower resistors would load the tank
* further (4 kOhm costs about 5 % of its Q).

* gate levels, 80 uA string, vbias 0.8 vdd from 2.4 kOhm, vbank 0.45 vdd
XRd1 vdd   vbias vss rppd w=4u l=45.6u  b=0
XRd2 vbias vbank vss rppd w=4u l=79.8u  b=0
XRd3 vbank vss   vss rppd w=4u l=102.6u b=0

* slice 1, gates at vdd
XCc1p    outp   gate1p cap_cmim w=6.4u l=6.4u          $ 63 fF, 0.7 x the varactor, 0.3 V of gate swing
XCc1n    outn   gate1n cap_cmim w=6.4u l=6.4u
XRgate1p gate1p vdd    vss rppd w=0.5u l=19.2u b=0     $ 10 kOhm
XRgate1n gate1n vdd    vss rppd w=0.5u l=19.2u b=0
XMv1p vctrl gate1p vctrl vss sg13_lv_nmos w=24u l=0.25u ng=4 rfmode=1 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ tunes the top of the window
XMv1n vctrl gate1n vctrl vss sg13_lv_nmos w=24u l=0.25u ng=4 rfmode=1 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* slice 2, gates at vbias
XCc2p    outp   gate2p cap_cmim w=18.9u l=18.9u        $ 540 fF, 3.4 x the varactor
XCc2n    outn   gate2n cap_cmim w=18.9u l=18.9u
XRgate2p gate2p vbias  vss rppd w=0.5u l=7.5u b=0      $ 4 kOhm
XRgate2n gate2n vbias  vss rppd w=0.5u l=7.5u b=0
XMv2p vctrl gate2p vctrl vss sg13_lv_nmos w=48u l=0.25u ng=8 rfmode=1 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ tunes the lower two thirds
XMv2n vctrl gate2n vctrl vss sg13_lv_nmos w=48u l=0.25u ng=8 rfmode=1 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------
* One switch sits between the two capacitors of a bit. The bit inverters run
* from vbank, so an open switch has its nodes at 0.45 vdd and the tank swing
* keeps its gate within 1.26 V of them while never turning it on. The lower
* bits are a few percent larger than binary because the switch parasitic
* takes a larger share of them.

* bit 0, about 40 MHz near the channels
Xinv0    bandb0 band0  vbank vss sg13g2_inv_1
XCb0p    outp   bank0p cap_cmim w=3.25u l=4.62u        $ 23 fF
XCb0n    outn   bank0n cap_cmim w=3.25u l=4.62u
XRpull0p bank0p bandb0 vss rppd w=0.5u l=38u b=0       $ 20 kOhm
XRpull0n bank0n bandb0 vss rppd w=0.5u l=38u b=0
XMs0 bank0p band0 bank0n vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ on-resistance against off capacitance

* bit 1
Xinv1    bandb1 band1  vbank vss sg13g2_inv_1
XCb1p    outp   bank1p cap_cmim w=3.25u l=9.1u
XCb1n    outn   bank1n cap_cmim w=3.25u l=9.1u
XRpull1p bank1p bandb1 vss rppd w=0.5u l=38u b=0
XRpull1n bank1n bandb1 vss rppd w=0.5u l=38u b=0
XMs1 bank1p band1 bank1n vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u

* bit 2
Xinv2    bandb2 band2  vbank vss sg13g2_inv_1
XCb2p    outp   bank2p cap_cmim w=6.5u l=8.91u
XCb2n    outn   bank2n cap_cmim w=6.5u l=8.91u
XRpull2p bank2p bandb2 vss rppd w=0.5u l=38u b=0
XRpull2n bank2n bandb2 vss rppd w=0.5u l=38u b=0
XMs2 bank2p band2 bank2n vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u

* bit 3
Xinv3    bandb3 band3  vbank vss sg13g2_inv_1
XCb3p    outp   bank3p cap_cmim w=6.5u l=17.45u
XCb3n    outn   bank3n cap_cmim w=6.5u l=17.45u
XRpull3p bank3p bandb3 vss rppd w=0.5u l=38u b=0
XRpull3n bank3n bandb3 vss rppd w=0.5u l=38u b=0
XMs3 bank3p band3 bank3n vss sg13_lv_nmos w=24u l=0.13u ng=16 as=5.01p ad=4.56p ps=33.68u pd=30.08u

.ends vco
