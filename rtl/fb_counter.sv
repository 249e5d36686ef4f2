// Counter of fb_clk rising edges, in the fb_clk domain, gated by a level from the reference domain.
`timescale 1ns / 1ps

module fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb_clk,
    input  logic             rst_n,     // asynchronous, from the reference domain
    input  logic             enable,    // reference domain
    output logic [WIDTH-1:0] count,
    output logic             busy       // enable as seen here, for the reference domain's handshake
);

    logic fb_rst_n;
    logic enable_sync;
    logic enable_last;

    // The ring is stopped during reset, so the reset is asserted without fb_clk and released
    // only on its edges.
    sync_bit reset_sync (
        .clk  (fb_clk),
        .rst_n(rst_n),
        .d    (1'b1),
        .q    (fb_rst_n)
    );

    sync_bit enable_sync_bit (
        .clk  (fb_clk),
        .rst_n(fb_rst_n),
        .d    (enable),
        .q    (enable_sync)
    );

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            enable_last <= 1'b0;
            count       <= '0;
        end else begin
            enable_last <= enable_sync;
            if (enable_sync && !enable_last)
                count <= WIDTH'(1);
            else if (enable_sync && count != '1)
                count <= count + 1'b1;
        end
    end

    assign busy = enable_sync;

endmodule
