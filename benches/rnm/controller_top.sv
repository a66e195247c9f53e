// ----------------------------------------------------------------------------
// controller_top.sv  Controller around the analog models from reset
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module controller_top;

  localparam logic [3:0] ADDR_COUNT_LOW  = 4'h5;
  localparam logic [3:0] ADDR_COUNT_HIGH = 4'h6;

  logic       ref_in = 1'b0;
  logic       rst_n  = 1'b0;
  logic       en, pump_en, hold;
  logic [3:0] band;
  logic       clk_ref, div_out, flag;
  logic [3:0] reg_addr  = ADDR_COUNT_LOW;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we    = 1'b0;
  logic [7:0] reg_rdata;
  logic       locked, lock_lost, cal_fail;

  real        period_s, released_s, vctrl, zero;
  string      stop;
  int         limit;
  int         cycles = 0;

  // A search run ends a few cycles after the choice of band, once the last
  // count is read, so the model's pump is kept off to spare the acquisition.
  logic search_only = 1'b0;

  pll_analog_rn analog (
      .ref_in, .en, .pump_en(pump_en && !search_only), .hold, .band, .clk_ref, .div_out, .flag);

  pll_controller controller (
      .clk_ref, .rst_n, .div_out, .flag, .en, .pump_en, .hold, .band,
      .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .locked, .lock_lost, .cal_fail);

  // ---- settings ---------------------------------------------------------------
  // +fref_hz; +stop=search ends at the first choice of band, +stop=lock at
  // locked, and either at cal_fail; +cycles is the count limit in reference
  // cycles from reset release.
  initial begin
    real fref_hz;
    if (!$value$plusargs("fref_hz=%f", fref_hz)) $fatal(1, "controller_top: no +fref_hz");
    if (!$value$plusargs("stop=%s", stop)) $fatal(1, "controller_top: no +stop");
    if (!$value$plusargs("cycles=%d", limit)) $fatal(1, "controller_top: no +cycles");
    if (stop != "search" && stop != "lock") $fatal(1, "controller_top: +stop=%s is neither search nor lock", stop);
    search_only = (stop == "search");
    period_s = 1.0 / fref_hz;
  end

  // ---- reference, half duty, edges from absolute times ------------------------
  initial begin
    #0;
    for (longint k = 0; ; k++) begin
      #(k * period_s - $realtime) ref_in = 1'b1;
      #((k + 0.5) * period_s - $realtime) ref_in = 1'b0;
    end
  end

  // ---- reset, released between reference edges --------------------------------
  initial begin
    #0;
    #(3.75 * period_s);
    rst_n = 1'b1;
    released_s = $realtime;
    $display("released %.15e", released_s);
  end

  // ---- windows of the search ------------------------------------------------------
  // The sequencer takes a count on the edge after the window's valid pulse,
  // with band still the counted code, and the count is in the registers from
  // that edge until the following window closes. Windows of the search, of the
  // verifying step and void ones are all listed, and windows in lock are not.
  logic [3:0] counted;

  // counted holds until the next window closes, long after the read.
  task automatic read_count;
    logic [9:0] count;
    @(negedge clk_ref) reg_addr = ADDR_COUNT_LOW;
    @(negedge clk_ref) count[7:0] = reg_rdata;
    reg_addr = ADDR_COUNT_HIGH;
    @(negedge clk_ref) count[9:8] = reg_rdata[1:0];
    $display("window %.15e %0d %0d", $realtime, counted, count);
  endtask

  always @(posedge clk_ref) begin
    if (rst_n) cycles++;
    if (rst_n && cycles > limit) $fatal(1, "controller_top: no end after %0d reference cycles", limit);
    if (rst_n && hold && controller.window_valid) begin
      counted = band;
      fork
        read_count;
      join_none
    end
  end

  // ---- ends ---------------------------------------------------------------------
  // band is read half a period after the edge that chose it.
  always @(posedge pump_en) begin
    @(negedge clk_ref);
    $display("acquire %.15e %0d", $realtime, band);
    if (stop == "search") begin
      repeat (6) @(negedge clk_ref);
      $display("done");
      $finish(0);
    end
  end

  always @(posedge cal_fail) begin
    @(negedge clk_ref);
    $display("cal_fail %.15e %0d", $realtime, band);
    repeat (6) @(negedge clk_ref);
    $display("done");
    $finish(0);
  end

  always @(posedge locked) begin
    analog.filter.state_now(vctrl, zero);
    $display("locked %.15e %.15e %.15e", $realtime, vctrl, zero);
    @(negedge clk_ref);
    $display("band %.15e %0d", $realtime, band);
    if (stop == "lock") begin
      $display("done");
      $finish(0);
    end
  end
endmodule
