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
XCfix outp outn cap_cmim w=10.2u l=10.2u   $ 158 fF, puts band 7 at 4.80 GHz at mid-rail

* cross-coupled pairs
* Wide pairs are needed because the lv thresholds leave the tail only 60 to
* 90 mV at 1.2 V. Their capacitance takes much of the fixed tank share.
XMn1 outp outn tail vss sg13_lv_nmos w=40u  l=0.13u ng=16 as=8.35p  ad=7.6p  ps=51.68u pd=46.08u
XMn2 outn outp tail vss sg13_lv_nmos w=40u  l=0.13u ng=16 as=8.35p  ad=7.6p  ps=51.68u pd=46.08u
XMp1 outp outn vdd  vdd sg13_lv_pmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.8u pd=138.2u
XMp2 outn outp vdd  vdd sg13_lv_pmos w=120u l=0.13u ng=48 as=23.55p ad=22.8p ps=143.8u pd=138.2u

* tail
* The tank is voltage-limited, so the tail runs in triode. Its width, 120
* times the bias diode, sets 2.2 mA near 4.8 GHz rather than the mirror ratio.
XMtail tail tail_gate vss vss sg13_lv_nmos w=240u l=0.5u ng=120 as=46.2p ad=45.6p ps=290.2u pd=285.6u

* ----------------------------------------------------------------------------
* Varactor slices
* ----------------------------------------------------------------------------
* Each gate is AC-coupled to the tank and held at its own DC level, while the
* source and drain sit on vctrl, so the slices invert at staggered vctrl and
* the gain stays flat. Frequency rises with vctrl. The gates of slice 1 peak
* near 1.7 V, 1.4 V above vctrl at the bottom of the window, which is more
* than the 1.2 V rating of the lv devices.

* gate levels, 10 uA string, vbias2 1.05 V and vbias3 0.85 V
XRd1 vdd    vbias2 vss rppd w=0.5u l=28.5u b=0
XRd2 vbias2 vbias3 vss rppd w=0.5u l=38u   b=0
XRd3 vbias3 vss    vss rppd w=0.5u l=161.5u b=0

* slice 1, gates at vdd
XCc1p    outp   gate1p cap_cmim w=18u l=18u            $ 490 fF, 6 x the varactor
XCc1n    outn   gate1n cap_cmim w=18u l=18u
XRgate1p gate1p vdd    vss rppd w=0.5u l=60u b=0       $ 31 kOhm, all six 3 % of the tank loss
XRgate1n gate1n vdd    vss rppd w=0.5u l=60u b=0
XMv1p vctrl gate1p vctrl vss sg13_lv_nmos w=24u l=0.25u ng=4 rfmode=1 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ largest, the top of the window tunes least
XMv1n vctrl gate1n vctrl vss sg13_lv_nmos w=24u l=0.25u ng=4 rfmode=1 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* slice 2, gates at vbias2
XCc2p    outp   gate2p cap_cmim w=15u l=15u            $ 340 fF
XCc2n    outn   gate2n cap_cmim w=15u l=15u
XRgate2p gate2p vbias2 vss rppd w=0.5u l=60u b=0
XRgate2n gate2n vbias2 vss rppd w=0.5u l=60u b=0
XMv2p vctrl gate2p vctrl vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMv2n vctrl gate2n vctrl vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* slice 3, gates at vbias3
XCc3p    outp   gate3p cap_cmim w=12u l=12u            $ 220 fF
XCc3n    outn   gate3n cap_cmim w=12u l=12u
XRgate3p gate3p vbias3 vss rppd w=0.5u l=60u b=0
XRgate3n gate3n vbias3 vss rppd w=0.5u l=60u b=0
XMv3p vctrl gate3p vctrl vss sg13_lv_nmos w=10u l=0.25u ng=2 rfmode=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMv3n vctrl gate3n vctrl vss sg13_lv_nmos w=10u l=0.25u ng=2 rfmode=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------
* One switch sits between the two capacitors of a bit. The switch nodes are
* pulled to the inverted bit, so an open switch is reverse-biased at vdd and
* the tank swing cannot turn it on. The lower bits are a few percent larger
* than binary because the switch parasitic takes a larger share of them.

* bit 0, about 30 MHz
Xinv0    bandb0 band0  vdd vss sg13g2_inv_1
XCb0p    outp   bank0p cap_cmim w=3.25u l=3.44u        $ 17 fF
XCb0n    outn   bank0n cap_cmim w=3.25u l=3.44u
XRpull0p bank0p bandb0 vss rppd w=0.5u l=38u b=0       $ 20 kOhm
XRpull0n bank0n bandb0 vss rppd w=0.5u l=38u b=0
XMs0 bank0p band0 bank0n vss sg13_lv_nmos w=2.45u l=0.13u ng=2 as=0.833p ad=0.4655p ps=6.26u pd=3.21u $ on-resistance against off capacitance

* bit 1
Xinv1    bandb1 band1  vdd vss sg13g2_inv_1
XCb1p    outp   bank1p cap_cmim w=3.25u l=6.78u
XCb1n    outn   bank1n cap_cmim w=3.25u l=6.78u
XRpull1p bank1p bandb1 vss rppd w=0.5u l=38u b=0
XRpull1n bank1n bandb1 vss rppd w=0.5u l=38u b=0
XMs1 bank1p band1 bank1n vss sg13_lv_nmos w=4.9u l=0.13u ng=4 as=1.299p ad=0.931p ps=9.47u pd=6.42u

* bit 2
Xinv2    bandb2 band2  vdd vss sg13g2_inv_1
XCb2p    outp   bank2p cap_cmim w=6.5u l=6.64u
XCb2n    outn   bank2n cap_cmim w=6.5u l=6.64u
XRpull2p bank2p bandb2 vss rppd w=0.5u l=38u b=0
XRpull2n bank2n bandb2 vss rppd w=0.5u l=38u b=0
XMs2 bank2p band2 bank2n vss sg13_lv_nmos w=9.8u l=0.13u ng=8 as=2.23p ad=1.862p ps=15.89u pd=12.84u

* bit 3
Xinv3    bandb3 band3  vdd vss sg13g2_inv_1
XCb3p    outp   bank3p cap_cmim w=6.5u l=13u
XCb3n    outn   bank3n cap_cmim w=6.5u l=13u
XRpull3p bank3p bandb3 vss rppd w=0.5u l=38u b=0
XRpull3n bank3n bandb3 vss rppd w=0.5u l=38u b=0
XMs3 bank3p band3 bank3n vss sg13_lv_nmos w=19.6u l=0.13u ng=16 as=4.092p ad=3.724p ps=28.73u pd=25.68u

.ends vco
