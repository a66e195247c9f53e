* ----------------------------------------------------------------------------
* digital.sp  XSPICE models shared by the behavioural blocks
* ----------------------------------------------------------------------------
.model bh_adc    adc_bridge(in_low=0.55 in_high=0.65)
.model bh_dac    dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model bh_dff    d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)
.model bh_and    d_and(rise_delay=150p fall_delay=20p)
.model bh_inv    d_inverter(rise_delay=10p fall_delay=10p)
.model bh_buf    d_buffer(rise_delay=10p fall_delay=10p)
.model bh_one    d_pullup
.model bh_div2   d_fdiv(div_factor=2 high_cycles=1 i_count=0)
