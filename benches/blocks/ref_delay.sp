ref_buffer alone: delay from the pad to clk_ref
* ----------------------------------------------------------------------------
* ref_delay.sp  Reference buffer delay on a pulse reference
* ----------------------------------------------------------------------------
* The off-chip reference and loads are those of benches/ref_buffer.sp: 50 Ohm
* and 200 ps edges into 100 fF of pad, and the PFD and window detector clocks
* with 20 fF of wire on the output.
.include ref_buffer.sp

.param fref = 150meg
.csparam tstop_value = {2.6/fref}

vdd    vdd    0 {vdd}
vref   source 0 pulse(0 {vdd} {0.2/fref} 200p 200p {0.5/fref-200p} {1/fref})
rref   source pad 50
xw_pad pad 0 cparasitic c=100f

xbuf   pad ref vdd 0 ref_buffer
xpfd   q1 q1b ref q1b vdd vdd 0 sg13g2_dfrbp_1
xwin1  q2 q2b ref q2b vdd vdd 0 sg13g2_dfrbp_1
xwin2  q3 q3b ref q3b vdd vdd 0 sg13g2_dfrbp_1
xw_ref ref 0 cparasitic c=20f

.option method=trap
.control
tran 2p $&tstop_value 0 5p
let half = v(vdd)[0]/2
let t_pad = -1
let t_ref = -1
meas tran t_pad when v(pad)=$&half rise=2
meas tran t_ref when v(ref)=$&half rise=1 td=$&t_pad
if t_pad < 0 or t_ref < t_pad
  echo "Error: the reference edges were not found"
  quit 1
end
let delay_ps = (t_ref - t_pad)*1e12
echo "delay_ps = $&delay_ps"
.endc
.end
