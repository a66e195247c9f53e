* ----------------------------------------------------------------------------
* tspc_div2.sp  Behavioural divide-by-two for loop bring-up
* ----------------------------------------------------------------------------
.subckt tspc_div2 clk out outb vdd vss
aclk [clk] [clkd]     bh_adc
adiv clkd q       bh_div2
aqb  q qb         bh_inv
aout [q] [out]        bh_dac
aoutb [qb] [outb]     bh_dac
.ends tspc_div2
