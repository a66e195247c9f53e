* ----------------------------------------------------------------------------
* pfd.sp  Behavioural tri-state PFD for loop bring-up
* ----------------------------------------------------------------------------
.subckt pfd ref div up dn upb dnb vdd vss
aref  [ref] [refd]        bh_adc
adiv  [div] [divd]        bh_adc
aone  one             bh_one
aup   one refd null rst upd upbd bh_dff
adn   one divd null rst dnd dnbd bh_dff
arst  [upd dnd] rst   bh_and
aoa   [upd] [up]         bh_dac
aob   [upbd] [upb]        bh_dac
aoc   [dnd] [dn]         bh_dac
aod   [dnbd] [dnb]        bh_dac
.ends pfd
