// ----------------------------------------------------------------------------
// pll_registers.sv  Register block on the register port
// ----------------------------------------------------------------------------
module pll_registers (
    input  logic       clk_ref,
    input  logic       rst_n,

    // register port
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    // sequencer
    input  logic [2:0] state,
    input  logic [3:0] band,
    input  logic [9:0] last_count,
    input  logic       locked,
    input  logic       lock_lost,
    input  logic       cal_fail,
    output logic       override_enable,
    output logic [3:0] override_code,
    output logic       restart,
    output logic       lock_lost_clear
);

    // ------------------------------------------------------------------------
    // Map
    // ------------------------------------------------------------------------
    localparam logic [3:0] ADDR_STATE      = 4'h0,
                           ADDR_STATUS     = 4'h1,
                           ADDR_BAND       = 4'h2,
                           ADDR_OVERRIDE   = 4'h3,
                           ADDR_CONTROL    = 4'h4,
                           ADDR_COUNT_LOW  = 4'h5,
                           ADDR_COUNT_HIGH = 4'h6;

    logic [7:0] read_value, count_low, count_high;
    logic [9:0] count_copy;

    // writes
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            override_enable <= 1'b0;
            override_code   <= 4'd0;
            restart         <= 1'b0;
            lock_lost_clear <= 1'b0;
        end else begin
            restart         <= reg_we && reg_addr == ADDR_CONTROL && reg_wdata[0];
            lock_lost_clear <= reg_we && reg_addr == ADDR_STATUS && reg_wdata[1];
            if (reg_we && reg_addr == ADDR_OVERRIDE) begin
                override_enable <= reg_wdata[7];
                override_code   <= reg_wdata[3:0];
            end
        end

    // count copy
    // The whole count is copied on every edge that reads its low byte, and the
    // high byte is served from the copy, so the two bytes always belong to the
    // same window even when an update falls between the two reads.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            count_copy <= '0;
        else if (reg_addr == ADDR_COUNT_LOW)
            count_copy <= last_count;

    // reads, one cycle after the address
    assign count_low  = last_count[7:0];
    assign count_high = {6'd0, count_copy[9:8]};

    always_comb
        case (reg_addr)
            ADDR_STATE:      read_value = {5'd0, state};
            ADDR_STATUS:     read_value = {5'd0, cal_fail, lock_lost, locked};
            ADDR_BAND:       read_value = {4'd0, band};
            ADDR_OVERRIDE:   read_value = {override_enable, 3'd0, override_code};
            ADDR_COUNT_LOW:  read_value = count_low;
            ADDR_COUNT_HIGH: read_value = count_high;
            default:         read_value = 8'd0;
        endcase

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            reg_rdata <= 8'd0;
        else
            reg_rdata <= read_value;

endmodule
