* ----------------------------------------------------------------------------
* vco.sp  Behavioural LC VCO for loop bring-up
* ----------------------------------------------------------------------------
* 2 nH with a voltage-controlled capacitor: 4.8 GHz at band 8 and 0.6 V,
* 200 MHz/V and about 36 MHz a band.
.subckt vco vctrl band0 band1 band2 band3 tail_gate outp outn vdd vss
.param cband = 8.3f
l1   outp outn 2n
rp   outp outn 700
ctank outp outn c = '0.55p + cband*(8 - v(band0)/1.2 - 2*v(band1)/1.2 - 4*v(band2)/1.2 - 8*v(band3)/1.2)*(-1) + 45.8f*(0.6 - v(vctrl))'
bneg outp outn i = -3m*tanh((v(outp)-v(outn))/0.3)
rcmp outp vss 4k
rcmn outn vss 4k
rcmq outp vdd 4k
rcmr outn vdd 4k
.ends vco
