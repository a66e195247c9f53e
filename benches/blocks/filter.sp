loop_filter alone: admittance at vctrl and the held level
* ----------------------------------------------------------------------------
* filter.sp  Loop filter admittance with hold low, and its held level
* ----------------------------------------------------------------------------
* The AC current enters vctrl, so 1/v(vctrl) is the admittance, and the C1
* plate is probed as v(xfilter.zero). With hold high, a swept current gives
* the level and source resistance that hold ties vctrl to.
.include loop_filter.sp

.param hold_level = 0
.param tedge      = 60p

vdd     vdd      0 {vdd}
vhold   hold_src 0 {hold_level}
rhold   hold_src hold 1k
xfilter vctrl hold vdd 0 loop_filter

* The 100 GOhm path sets the operating point only.
iforce  0   vctrl dc 0 ac 1
vmid    mid 0     {vdd/2}
rdc     mid vctrl 100g

.control
set wr_singlescale
set wr_vecnames

* admittance with hold low
op
ac dec 10 300k 30meg
let vctrl_re = real(v(vctrl))
let vctrl_im = imag(v(vctrl))
let zero_re  = real(v(xfilter.zero))
let zero_im  = imag(v(xfilter.zero))
wrdata filter_ac.txt vctrl_re vctrl_im zero_re zero_im

* held level against a forced current
alterparam hold_level = {vdd}
reset
dc iforce -6u 6u 3u
let held_v = v(vctrl)
wrdata filter_hold.txt held_v
.endc
.end
