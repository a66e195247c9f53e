* ----------------------------------------------------------------------------
* loop_filter.sp  Loop filter with vdd/2 hold switch
* ----------------------------------------------------------------------------
.subckt loop_filter vctrl hold vdd vss

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
XRzero vctrl zero vss      rppd     w=1u     l=62u b=0  $ 16 kOhm
XC1a   zero  vss  cap_cmim w=46.32u l=46.32u            $ C1 12.9 pF in four plates
XC1b   zero  vss  cap_cmim w=46.32u l=46.32u            $ same
XC1c   zero  vss  cap_cmim w=46.32u l=46.32u            $ same
XC1d   zero  vss  cap_cmim w=46.32u l=46.32u            $ same
XC2    vctrl vss  cap_cmim w=11.8u  l=11.8u             $ 0.21 pF: 0.54 pF less varactor 0.23, pump 0.08, hold, wire

* ----------------------------------------------------------------------------
* Hold switch
* ----------------------------------------------------------------------------
Xholdb  holdb hold  vdd  vss sg13g2_inv_1
XMholdn vctrl hold  half vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u  $ 1.2 kOhm pair at mid-rail
XMholdp vctrl holdb half vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 7 fF on vctrl when open

* ----------------------------------------------------------------------------
* Mid-rail divider
* ----------------------------------------------------------------------------
* Off while hold is low. The top leg is 0.3 um longer to make up for the foot
* switch, so half sits at vdd/2.
XRtop  vdd  half vss rppd w=1u         l=19.5u b=0                                                $ 5 kOhm, 118 uA while held
XRbot  half foot vss rppd w=1u         l=19.2u b=0                                                $ 5 kOhm
XMfoot foot hold vss vss  sg13_lv_nmos w=8u    l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 80 Ohm on
.ends loop_filter
