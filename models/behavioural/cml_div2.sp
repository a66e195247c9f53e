* ----------------------------------------------------------------------------
* cml_div2.sp  Behavioural quadrature divide-by-two for loop bring-up
* ----------------------------------------------------------------------------
.subckt cml_div2 inp inn ip in qp qn i_div vdd vss
bdiff dif vss v = 0.6 + v(inp) - v(inn)
aclk  [dif] [clk]     bh_adc
aclkb clk clkb    bh_inv
ai    clk id      bh_div2
aq    clkb qd     bh_div2
aib   id idb      bh_inv
aqb   qd qdb      bh_inv
aip   [id] [ip]       bh_dac
ain   [idb] [in]      bh_dac
aqp   [qd] [qp]       bh_dac
aqn   [qdb] [qn]      bh_dac
.ends cml_div2
