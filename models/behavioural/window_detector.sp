* ----------------------------------------------------------------------------
* window_detector.sp  Behavioural 0.5 ns window flag for loop bring-up
* ----------------------------------------------------------------------------
* The sticky flag is set by an XOR pulse longer than 0.5 ns, read at the
* falling edge of ref and cleared after it.
.subckt window_detector up dn ref flag vdd vss
.model wd_xor d_xor(rise_delay=10p fall_delay=10p)
.model wd_late d_buffer(rise_delay=500p fall_delay=10p)
.model wd_and d_and(rise_delay=10p fall_delay=10p)
.model wd_clr d_buffer(rise_delay=100p fall_delay=100p)
aup   [up] [upd]          bh_adc
adn   [dn] [dnd]          bh_adc
aref  [ref] [refd]        bh_adc
aone  one             bh_one
axor  [upd dnd] diff  wd_xor
alate diff late       wd_late
awide [diff late] wide wd_and
arefb refd refbd      bh_inv
aclk  refbd clr0      wd_clr
aclr  [refbd clr0n] clr wd_and
aclrn clr0 clr0n      bh_inv
aseen one wide null clr seen seenb bh_dff
aflag seen refbd null null flagd flagbd bh_dff
aout  [flagd] [flag]      bh_dac
.ends window_detector
