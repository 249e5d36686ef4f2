// Testbench top: pll_ctrl with reference and feedback edges scheduled from the Python plant.
`timescale 1ps / 1fs

module logic_harness;

    localparam int SLOTS = 32;

    logic        ref_clk   = 1'b0;
    logic        rst_n;                  // unknown until the bench drives it, so reset is an edge
    logic        fb_clk    = 1'b0;
    logic        fb_quad   = 1'b0;
    logic        duty_high = 1'b0;
    logic [2:0]  reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;

    wire  [15:0] reg_rdata;
    wire         pd;
    wire         hold;
    wire  [2:0]  band;
    wire  [1:0]  icp;
    wire  [5:0]  code;
    wire         cmp_clk;
    wire         cmp_swap;
    wire         lock;
    wire         ready;

    pll_ctrl dut (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .reg_write(reg_write),
        .reg_rdata(reg_rdata),
        .fb_clk   (fb_clk),
        .fb_quad  (fb_quad),
        .duty_high(duty_high),
        .pd       (pd),
        .hold     (hold),
        .band     (band),
        .icp      (icp),
        .code     (code),
        .cmp_clk  (cmp_clk),
        .cmp_swap (cmp_swap),
        .lock     (lock),
        .ready    (ready)
    );

    // EDGE SCHEDULE
    // The plant writes one reference period ahead, half a period before its reference edge.
    // Times are in fs from that edge. Each toggle of load schedules the period's edges as
    // delayed nonblocking assignments, which queue without disturbing earlier ones.
    logic [32*SLOTS-1:0] edges_fs   = '0;
    logic [5:0]          edge_count = '0;
    logic [31:0]         lead_fs    = '0;    // now to the reference edge
    logic [31:0]         ref_high_fs = '0;
    logic [31:0]         fb_period_fs = '0;
    logic                ref_present = 1'b0;
    logic [31:0]         glitch_fs  = '0;    // a narrow extra fb_clk pulse, 0 for none
    logic                skip_first = 1'b0;  // the first edge moves fb_quad only
    logic                load       = 1'b0;

    always @(load) begin : schedule
        real at;
        real quarter;
        quarter = fb_period_fs / 4.0;
        if (ref_present) begin
            ref_clk <= #(lead_fs / 1000.0) 1'b1;
            ref_clk <= #((lead_fs + ref_high_fs) / 1000.0) 1'b0;
        end
        for (int i = 0; i < edge_count; i++) begin
            at = lead_fs + edges_fs[32*i +: 32];
            if (!(skip_first && i == 0)) begin
                fb_clk <= #(at / 1000.0) 1'b1;
                fb_clk <= #((at + 2.0 * quarter) / 1000.0) 1'b0;
            end
            fb_quad <= #((at + quarter) / 1000.0) 1'b1;
            fb_quad <= #((at + 3.0 * quarter) / 1000.0) 1'b0;
        end
        if (glitch_fs != 0) begin
            at = lead_fs + glitch_fs;
            fb_clk <= #(at / 1000.0) 1'b1;
            fb_clk <= #((at + 150000.0) / 1000.0) 1'b0;
        end
    end

endmodule
