// Reference-domain side of the fb_clk count: a window of reference cycles and the settled result.
`timescale 1ns / 1ps

module fb_window #(
    parameter int WIDTH     = 10,
    parameter int WINDOW    = 64,
    parameter int DRAIN_MAX = 63
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             abort,       // close an open window and drop its count
    input  logic             fb_busy,     // fb_clk domain
    input  logic [WIDTH-1:0] fb_count,    // fb_clk domain, still while fb_busy is low
    output logic             enable,
    output logic             ready,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    typedef enum logic [1:0] {IDLE, OPEN, DRAIN} state_t;

    state_t     state;
    logic [6:0] timer;
    logic       busy_sync;
    logic       seen_busy;
    logic       dropped;

    sync_bit busy_sync_bit (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (fb_busy),
        .q    (busy_sync)
    );

    assign ready = (state == IDLE);

    // After enable falls the count is read once the fb_clk side has let go of busy. A ring too
    // slow to show busy at all reads as zero, and so does one still busy at DRAIN_MAX. An aborted
    // window drains the same way, so the next one starts its count afresh, but gives no done.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            timer     <= '0;
            enable    <= 1'b0;
            done      <= 1'b0;
            seen_busy <= 1'b0;
            dropped   <= 1'b0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start && !abort) begin
                        enable    <= 1'b1;
                        timer     <= '0;
                        seen_busy <= 1'b0;
                        dropped   <= 1'b0;
                        state     <= OPEN;
                    end
                end
                OPEN: begin
                    seen_busy <= seen_busy | busy_sync;
                    if (abort) begin
                        enable  <= 1'b0;
                        timer   <= '0;
                        dropped <= 1'b1;
                        state   <= DRAIN;
                    end else if (timer == 7'(WINDOW - 1)) begin
                        enable <= 1'b0;
                        timer  <= '0;
                        state  <= DRAIN;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end
                DRAIN: begin
                    seen_busy <= seen_busy | busy_sync;
                    dropped   <= dropped | abort;
                    timer     <= timer + 1'b1;
                    if (timer >= 7'd2 && !busy_sync) begin
                        if (!dropped && !abort) begin
                            count <= seen_busy ? fb_count : '0;
                            done  <= 1'b1;
                        end
                        state <= IDLE;
                    end else if (timer == 7'(DRAIN_MAX)) begin
                        if (!dropped && !abort) begin
                            count <= '0;
                            done  <= 1'b1;
                        end
                        state <= IDLE;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
