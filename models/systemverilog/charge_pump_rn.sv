// ----------------------------------------------------------------------------
// charge_pump_rn.sv  Fitted pump current with idle-side collapse
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module charge_pump_rn (
    input  logic up,
    input  logic dn,
    input  logic en,
    input  real  vctrl_v,
    input  logic tick,
    output real  current_a,
    output logic active);

  `include "fitted.svh"

  localparam int POINTS = $size(pump_v_v);

  real  up_avail = 1.0;
  real  dn_avail = 1.0;
  logic up_on    = 1'b0;
  logic dn_on    = 1'b0;
  real  last_s   = 0.0;
  real  now, volts;

  // ---- tables, linear between points -----------------------------------------
  int   low;
  real  fraction;

  // Finds the interval of pump_v_v that holds volts, from a guess on an even
  // grid, so an uneven grid still reads correctly.
  task automatic locate(input real volts);
    low = int'((volts - pump_v_v[0]) * (POINTS - 1) / (pump_v_v[POINTS - 1] - pump_v_v[0]) - 0.5);
    if (low < 0) low = 0;
    if (low > POINTS - 2) low = POINTS - 2;
    while (low > 0 && volts < pump_v_v[low]) low--;
    while (low < POINTS - 2 && volts >= pump_v_v[low + 1]) low++;
    fraction = (volts - pump_v_v[low]) / (pump_v_v[low + 1] - pump_v_v[low]);
  endtask

  // ---- availability of one side ---------------------------------------------
  // It falls toward 1 - depth while only the other side is on, and otherwise
  // returns toward 1, each exactly as an exponential.
  function automatic real relax(input real avail, input logic self_on, input logic other_on, input real dt);
    real target, tau;
    if (other_on && !self_on) begin
      target = 1.0 - pump_recovery_depth;
      tau = pump_collapse_s;
    end else begin
      target = 1.0;
      tau = pump_recovery_s;
    end
    if (avail == target) return target;
    if (tau <= 0.0) return target;
    return target + (avail - target) * $exp(-dt / tau);
  endfunction

  initial begin
    current_a = 0.0;
    active = 1'b0;
  end

  // The filter ticks at a fixed step while a side is on, so the current
  // follows vctrl and the availability at that step.
  always @(up or dn or en or vctrl_v or tick) begin
    now = $realtime;
    up_avail = relax(up_avail, up_on, dn_on, now - last_s);
    dn_avail = relax(dn_avail, dn_on, up_on, now - last_s);
    last_s = now;
    up_on = (en === 1'b1) && (up === 1'b1);
    dn_on = (en === 1'b1) && (dn === 1'b1);
    if (up_on || dn_on) begin
      volts = vctrl_v;
      if (!(volts >= pump_v_v[0] && volts <= pump_v_v[POINTS - 1]))
        $fatal(1, "charge_pump_rn: output at %.4f V outside the fitted tables %.3f to %.3f V at %.4e s",
               volts, pump_v_v[0], pump_v_v[POINTS - 1], now);
      locate(volts);
      current_a = (up_on ? up_avail * (pump_up_a[low] + fraction * (pump_up_a[low + 1] - pump_up_a[low])) : 0.0)
                - (dn_on ? dn_avail * (pump_dn_a[low] + fraction * (pump_dn_a[low + 1] - pump_dn_a[low])) : 0.0);
    end else begin
      current_a = 0.0;
    end
    active = up_on || dn_on;
  end
endmodule
