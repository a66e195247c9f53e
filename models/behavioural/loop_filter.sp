* ----------------------------------------------------------------------------
* loop_filter.sp  Ideal R, C1, C2 filter for loop bring-up
* ----------------------------------------------------------------------------
.subckt loop_filter vctrl hold vdd vss
r1   vctrl zero 16k
c1   zero vss 12.9p
c2   vctrl vss 0.54p
.ends loop_filter
