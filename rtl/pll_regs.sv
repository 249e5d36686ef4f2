// Control, override, status and result registers on a single-cycle address and data port.
`timescale 1ns / 1ps

module pll_regs #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [2:0]       addr,
    input  logic [15:0]      wdata,
    input  logic             write,
    output logic [15:0]      rdata,

    output logic             enable,
    output logic             auto_band,
    output logic             auto_duty,
    output logic             relock,
    output logic [2:0]       band_override,
    output logic [1:0]       icp,
    output logic [5:0]       duty_override,

    input  logic [2:0]       band_result,
    input  logic [5:0]       duty_result,
    input  logic             lock,
    input  logic             ready,
    input  logic             lost_event,
    input  logic             cal_fail,
    input  logic             lock_timeout,
    input  logic             duty_done,
    input  logic             duty_fail,
    input  logic [WIDTH-1:0] count,
    output logic             lost_lock
);

    // ADDRESS MAP
    localparam logic [2:0] CTRL   = 3'd0;    // 3 relock, 2 auto_duty, 1 auto_band, 0 enable
    localparam logic [2:0] BAND   = 3'd1;    // 10:8 search result, 2:0 override
    localparam logic [2:0] ICP    = 3'd2;    // 1:0 pump current code
    localparam logic [2:0] DUTY   = 3'd3;    // 13:8 settled code, 5:0 override
    localparam logic [2:0] STATUS = 3'd4;    // 6 ready, 5 lock_timeout, 4 duty_fail, 3 duty_done, 2 cal_fail, 1 lost_lock, 0 lock
    localparam logic [2:0] COUNT  = 3'd5;    // last fb_clk count

    // The part starts itself: enable and both searches are set from reset.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            auto_band     <= 1'b1;
            auto_duty     <= 1'b1;
            relock        <= 1'b0;
            band_override <= 3'd4;
            icp           <= 2'd3;
            duty_override <= 6'd32;
            lost_lock     <= 1'b0;
        end else begin
            if (write) begin
                case (addr)
                    CTRL:    {relock, auto_duty, auto_band, enable} <= wdata[3:0];
                    BAND:    band_override <= wdata[2:0];
                    ICP:     icp <= wdata[1:0];
                    DUTY:    duty_override <= wdata[5:0];
                    default: ;
                endcase
            end

            // lost_lock is cleared by writing 1 to it, and a new loss in the same cycle wins
            if (lost_event)
                lost_lock <= 1'b1;
            else if (write && addr == STATUS && wdata[1])
                lost_lock <= 1'b0;
        end
    end

    always_comb begin
        rdata = '0;
        case (addr)
            CTRL:    rdata[3:0] = {relock, auto_duty, auto_band, enable};
            BAND:    begin
                         rdata[2:0]  = band_override;
                         rdata[10:8] = band_result;
                     end
            ICP:     rdata[1:0] = icp;
            DUTY:    begin
                         rdata[5:0]  = duty_override;
                         rdata[13:8] = duty_result;
                     end
            STATUS:  rdata[6:0] = {ready, lock_timeout, duty_fail, duty_done, cal_fail, lost_lock, lock};
            COUNT:   rdata[WIDTH-1:0] = count;
            default: ;
        endcase
    end

endmodule
