// Lock and loss of lock from windowed fb_clk counts and fb_quad at every rising reference edge.
`timescale 1ns / 1ps

module lock_detect #(
    parameter int WIDTH        = 10,
    parameter int TARGET       = 64,
    parameter int TOLERANCE    = 1,
    parameter int LOCK_WINDOWS = 4,
    parameter int LOSS_WINDOWS = 2
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             run,
    input  logic             quad_sampled,   // fb_quad taken at the rising reference edge
    output logic             count_start,
    output logic             count_abort,
    input  logic             count_ready,
    input  logic             count_done,
    input  logic [WIDTH-1:0] count,
    output logic             lock,
    output logic             lost            // one cycle, on the window that drops lock
);

    logic       waiting;
    logic       phase_miss;
    logic [2:0] passed;
    logic [1:0] missed;
    logic       count_ok;
    logic       window_ok;

    // fb_quad is high at a rising reference edge only when the feedback edge is more than a
    // quarter of its period away from the reference edge.
    assign count_ok    = count >= WIDTH'(TARGET - TOLERANCE) && count <= WIDTH'(TARGET + TOLERANCE);
    assign window_ok   = !phase_miss && count_ok;
    assign count_start = run && !waiting && count_ready && (lock || !quad_sampled);
    assign count_abort = waiting && (!run || (!lock && quad_sampled));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            waiting    <= 1'b0;
            phase_miss <= 1'b0;
            passed     <= '0;
            missed     <= '0;
            lock       <= 1'b0;
            lost       <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!run) begin
                waiting    <= 1'b0;
                phase_miss <= 1'b0;
                passed     <= '0;
                missed     <= '0;
                lock       <= 1'b0;
            end else if (!lock) begin
                // ACQUISITION
                // A phase miss aborts the open window and restarts the run of windows, so lock
                // asserts LOCK_WINDOWS clean windows after the last miss.
                if (count_start)
                    waiting <= 1'b1;

                phase_miss <= 1'b0;
                missed     <= '0;
                if (quad_sampled) begin
                    waiting <= 1'b0;
                    passed  <= '0;
                end else if (waiting && count_done) begin
                    waiting <= 1'b0;
                    if (!count_ok)
                        passed <= '0;
                    else if (passed == 3'(LOCK_WINDOWS - 1))
                        lock <= 1'b1;
                    else
                        passed <= passed + 1'b1;
                end
            end else begin
                // TRACKING
                if (count_start)
                    waiting <= 1'b1;

                // Edges between two windows are judged with the next one.
                if (waiting && count_done) begin
                    waiting    <= 1'b0;
                    phase_miss <= quad_sampled;
                    if (window_ok) begin
                        missed <= '0;
                    end else begin
                        if (missed != 2'(LOSS_WINDOWS))
                            missed <= missed + 1'b1;
                        if (missed == 2'(LOSS_WINDOWS - 1)) begin
                            lock <= 1'b0;
                            lost <= 1'b1;
                        end
                    end
                end else begin
                    phase_miss <= phase_miss | quad_sampled;
                end
            end
        end
    end

endmodule
