// ----------------------------------------------------------------------------
// loop_filter_rn.sv  R, C1 and total C2 on vctrl, with the hold tie
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module loop_filter_rn (
    input  real  current_a,
    input  logic active,
    input  logic hold,
    output real  vctrl_v,
    output real  zero_v,
    output real  vco_v,
    output logic tick);

  `include "fitted.svh"

  // Step while a pump side is on. Halving it moves the charge of a 4 ns
  // one-sided pulse by well under 1 % (tests/test_rnm.py).
`ifdef RNM_FILTER_STEP_S
  localparam real STEP_S = `RNM_FILTER_STEP_S;
`else
  localparam real STEP_S = 10e-12;
`endif
  // A quiet mode smaller than this in vctrl is left to decay unseen.
  localparam real SETTLED_V = 1e-6;

  real  v_now     = 0.0;
  real  z_now     = 0.0;
  real  applied_a = 0.0;
  logic held      = 1'b0;
  real  last_s    = 0.0;
  real  next_s    = 0.0;
  real  planned_s = -1.0;
  real  now, step_now;

  // ---- modes of the two-node network ----------------------------------------
  // d[v z]/dt = A [v z] + [(i + Gh hold_v_v) / C2, 0]. A has the real
  // eigenvalues fast and slow (slow is 0 without hold) and the projector P
  // onto the slow mode, so exp(A t) = P exp(slow t) + (I - P) exp(fast t).
  real fast [2], slow [2], p11 [2], p12 [2], p21 [2], p22 [2];

  // Transition and drive terms of the step and the half step, per hold state.
  real step_vv [4], step_vz [4], step_zv [4], step_zz [4], step_vd [4], step_zd [4];

  // (exp(rate dt) - 1) / rate, which is dt at rate 0
  function automatic real ramp(input real rate, input real dt);
    real x;
    x = rate * dt;
    if (x > -1e-6 && x < 1e-6) return dt * (1.0 + x / 2.0 + x * x / 6.0);
    return ($exp(x) - 1.0) / rate;
  endfunction

  task automatic coefficients(input int h, input real dt, output real vv, vz, zv, zz, vd, zd);
    real e_slow, e_fast, r_slow, r_fast;
    e_slow = $exp(slow[h] * dt);
    e_fast = $exp(fast[h] * dt);
    r_slow = ramp(slow[h], dt);
    r_fast = ramp(fast[h], dt);
    vv = e_slow * p11[h] + e_fast * (1.0 - p11[h]);
    vz = (e_slow - e_fast) * p12[h];
    zv = (e_slow - e_fast) * p21[h];
    zz = e_slow * p22[h] + e_fast * (1.0 - p22[h]);
    vd = r_slow * p11[h] + r_fast * (1.0 - p11[h]);
    zd = (r_slow - r_fast) * p21[h];
  endtask

  // State after dt with constant current, exact.
  task automatic propagate(input real v0, z0, amps, input int h, input real dt, output real v1, z1);
    real vv, vz, zv, zz, vd, zd, drive;
    int  slot;
    slot = -1;
    if (dt > 0.999999 * STEP_S && dt < 1.000001 * STEP_S) slot = 2 * h;
    else if (dt > 0.499999 * STEP_S && dt < 0.500001 * STEP_S) slot = 2 * h + 1;
    if (slot >= 0) begin
      vv = step_vv[slot]; vz = step_vz[slot]; zv = step_zv[slot];
      zz = step_zz[slot]; vd = step_vd[slot]; zd = step_zd[slot];
    end else begin
      coefficients(h, dt, vv, vz, zv, zz, vd, zd);
    end
    drive = (amps + (h ? hold_v_v / hold_r_ohm : 0.0)) / filter_c2_f;
    v1 = vv * v0 + vz * z0 + vd * drive;
    z1 = zv * v0 + zz * z0 + zd * drive;
  endtask

  // ---- step plan --------------------------------------------------------------
  // A fixed step while a side is on; otherwise one fifth of the time constant
  // of the fastest mode still visible in vctrl, or none once both are settled.
  function automatic real plan(input int h);
    real v_end, z_end, dv, dz, v_slow;
    if (active === 1'b1 || applied_a != 0.0) return STEP_S;
    if (h) begin
      v_end = hold_v_v;
      z_end = hold_v_v;
    end else begin
      v_end = (filter_c1_f * z_now + filter_c2_f * v_now) / (filter_c1_f + filter_c2_f);
      z_end = v_end;
    end
    dv = v_now - v_end;
    dz = z_now - z_end;
    v_slow = p11[h] * dv + p12[h] * dz;
    if (dv - v_slow > SETTLED_V || dv - v_slow < -SETTLED_V) return 0.2 / -fast[h];
    if (slow[h] < 0.0 && (v_slow > SETTLED_V || v_slow < -SETTLED_V)) return 0.2 / -slow[h];
    return 0.0;
  endfunction

  // Advance to now with the current and hold applied so far.
  task automatic advance(input real now);
    real v1, z1;
    if (now > last_s) begin
      propagate(v_now, z_now, applied_a, held, now - last_s, v1, z1);
      v_now = v1;
      z_now = z1;
      vctrl_v = v1;
      zero_v = z1;
    end
    last_s = now;
  endtask

  // Take the present current and hold and plan the next step. vco_v is vctrl
  // at the middle of that step, so the VCO integrates its phase by the
  // midpoint rule.
  task automatic replan(input real now);
    real v1, z1;
    int  h;
    applied_a = current_a;
    held = (hold === 1'b1);
    h = held;
    next_s = plan(h);
    planned_s = now;
    if (next_s > 0.0) propagate(v_now, z_now, applied_a, h, next_s / 2.0, v1, z1);
    else v1 = v_now;
    vco_v = v1;
  endtask

  // ---- exact state at the present time, for testbenches ------------------------
  // vctrl_v and zero_v hold the state at the last update, which in a quiet
  // spell can be a fifth of a settling time constant old.
  task automatic state_now(output real v1, z1);
    propagate(v_now, z_now, applied_a, held, $realtime - last_s, v1, z1);
  endtask

  initial begin
    real gain, hold_g, trace, det, root, start_v;
    start_v = vdd_v / 2.0;
    if (!$value$plusargs("vctrl_init=%f", v_now)) v_now = start_v;
    if (!$value$plusargs("zero_init=%f", z_now)) z_now = start_v;
    vctrl_v = v_now;
    zero_v = z_now;
    tick = 1'b0;
    for (int h = 0; h < 2; h++) begin
      gain = 1.0 / filter_r_ohm;
      hold_g = h ? 1.0 / hold_r_ohm : 0.0;
      trace = -(gain + hold_g) / filter_c2_f - gain / filter_c1_f;
      det = hold_g * gain / (filter_c1_f * filter_c2_f);
      root = $sqrt(trace * trace / 4.0 - det);
      fast[h] = trace / 2.0 - root;
      slow[h] = det / fast[h];
      p11[h] = (-(gain + hold_g) / filter_c2_f - fast[h]) / (slow[h] - fast[h]);
      p12[h] = (gain / filter_c2_f) / (slow[h] - fast[h]);
      p21[h] = (gain / filter_c1_f) / (slow[h] - fast[h]);
      p22[h] = (-gain / filter_c1_f - fast[h]) / (slow[h] - fast[h]);
      coefficients(h, STEP_S, step_vv[2 * h], step_vz[2 * h], step_zv[2 * h], step_zz[2 * h],
                   step_vd[2 * h], step_zd[2 * h]);
      coefficients(h, STEP_S / 2.0, step_vv[2 * h + 1], step_vz[2 * h + 1], step_zv[2 * h + 1],
                   step_zz[2 * h + 1], step_vd[2 * h + 1], step_zd[2 * h + 1]);
    end
    advance(0.0);
    replan(0.0);
    disable stepping;
  end

  // A new input restarts the wait for the next step.
  always @(current_a or active or hold) begin
    now = $realtime;
    advance(now);
    replan(now);
    disable stepping;
  end

  // The pump answers a tick with its current at the new vctrl, which replans
  // through the block above. The wait of #0 lets it answer first, so the VCO
  // is retuned once a step.
  always begin : stepping
    if (next_s > 0.0) begin
      #(next_s);
      step_now = $realtime;
      advance(step_now);
      tick = ~tick;
      #0;
      if (planned_s != step_now) replan(step_now);
    end else begin
      @(current_a or active or hold);
    end
  end
endmodule
