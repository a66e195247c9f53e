tspc_div2 testbench: four stages from a 2.4 GHz clock into the PFD
* ----------------------------------------------------------------------------
* tspc_div2.sp  Divide-by-16 chain of four TSPC stages
* ----------------------------------------------------------------------------
.include tspc_div2.sp

.param fin = 2.4g

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd     vdd    0  {vdd}
Vchain  vchain 0  {vdd}
Vss     vss    0  0

* ----------------------------------------------------------------------------
* Clock through a phase tap estimate
* ----------------------------------------------------------------------------
Vclk    source 0  pulse(0 {vdd} 0 50p 50p {0.5/fin-50p} {1/fin})
Rclk    source tap_in  100
Xtap    clk tap_in vdd vss sg13g2_inv_2

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------
Xdiv1   clk    div1   div1b   vchain vss tspc_div2
Xdiv2   div1   div2   div2b   vchain vss tspc_div2
Xdiv3   div2   div3   div3b   vchain vss tspc_div2
Xdiv4   div3   div_out div4b  vchain vss tspc_div2

XCw1    div1    vss  cparasitic c=2f
XCw2    div2    vss  cparasitic c=2f
XCw3    div3    vss  cparasitic c=2f

* ----------------------------------------------------------------------------
* PFD div input
* ----------------------------------------------------------------------------
Xpfd    pfd_q pfd_qb div_out pfd_qb vdd vdd vss sg13g2_dfrbp_1
XCw4    div_out vss  cparasitic c=10f

.control
* ----------------------------------------------------------------------------
* Transient and counts
* ----------------------------------------------------------------------------
option method=trap

let period = @vclk[pulse][6]
let half   = @vdd[dc]/2
let cycles = 8
let tstep  = period/50
let tstop  = period*16*(cycles + 3)
tran $&tstep $&tstop

* Count window, from the second div_out rise to a later one. A chain that
* divides by 16 then shows exact edge counts at every node.
let first = 2
let last  = first + cycles
let t_start = -1
let t_stop  = -1
meas tran t_start when v(div_out)=$&half rise=$&first
meas tran t_stop  when v(div_out)=$&half rise=$&last
if (t_start le 0) or (t_stop le t_start)
  echo "error: div_out does not toggle"
  quit 1
end

* div_out high time, from the window's first rise to the fall after it
let t_fall = -1
meas tran t_fall when v(div_out)=$&half fall=1 td=$&t_start
if t_fall le t_start
  echo "error: div_out does not fall"
  quit 1
end
let duty_pct = 100*(t_fall - t_start)*cycles/(t_stop - t_start)
set duty = $&duty_pct

let i_chain = 1
meas tran i_chain avg i(vchain) from=$&t_start to=$&t_stop
if i_chain ge 0
  echo "error: chain current measurement failed"
  quit 1
end
* Carry results in variables, because linearize opens a new plot.
let power = -i_chain*@vchain[dc]*1e6
set power = $&power
set start = $&t_start
set stop  = $&t_stop

* rising edges inside the window
linearize v(clk) v(div1) v(div2) v(div3) v(div_out)
let inside = (time gt $start) and (time le $stop)
let points = length(time)
let window = inside[1,points-1]
let high = v(clk) gt half
let edges_clk = mean(window*((high[1,points-1] - high[0,points-2]) gt 0.5))*(points-1)
let high = v(div1) gt half
let edges_1 = mean(window*((high[1,points-1] - high[0,points-2]) gt 0.5))*(points-1)
let high = v(div2) gt half
let edges_2 = mean(window*((high[1,points-1] - high[0,points-2]) gt 0.5))*(points-1)
let high = v(div3) gt half
let edges_3 = mean(window*((high[1,points-1] - high[0,points-2]) gt 0.5))*(points-1)
let high = v(div_out) gt half
let edges_4 = mean(window*((high[1,points-1] - high[0,points-2]) gt 0.5))*(points-1)

let span = $stop - $start
let f_in_mhz   = edges_clk/span/1e6
let f_div1_mhz = edges_1/span/1e6
let f_div2_mhz = edges_2/span/1e6
let f_div3_mhz = edges_3/span/1e6
let f_div4_mhz = edges_4/span/1e6
let ratio = edges_clk/edges_4
let divides_by_16 = (edges_clk eq 16*cycles) and (edges_1 eq 8*cycles) and (edges_2 eq 4*cycles) and (edges_3 eq 2*cycles) and (edges_4 eq cycles)

print f_in_mhz f_div1_mhz f_div2_mhz f_div3_mhz f_div4_mhz
print edges_clk edges_1 edges_2 edges_3 edges_4
print ratio divides_by_16
let power_chain_uw = $power
print power_chain_uw
let div_out_duty_pct = $duty
print div_out_duty_pct
.endc
.end
