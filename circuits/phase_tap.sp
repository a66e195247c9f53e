* ----------------------------------------------------------------------------
* phase_tap.sp  Inverter tapping one clock phase
* ----------------------------------------------------------------------------

.subckt phase_tap in out vdd vss
XMN  out in  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ drives 8 fF of TSPC clock and 5 fF of wire
XMP  out in  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 1.5x NMOS puts the threshold at mid-supply
.ends phase_tap
