// Band search on fb_clk counts with vctrl held, ending on the band that the band rule keeps.
`timescale 1ns / 1ps

module band_search #(
    parameter int WIDTH     = 10,
    parameter int SETTLE    = 4,    // reference cycles after a band change before the count
    parameter int TARGET    = 64,
    parameter int CLIMB_MIN = 56,   // a slower band under this count must climb more than 1.14 times
    parameter int FAIL_LOW  = 48,   // the kept band would have to speed up over 1.33 times
    parameter int FAIL_HIGH = 116   // a full step of the widest band pair (1.79) plus one count
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             abort,        // the sequencer has left the state that started the search
    output logic             busy,
    output logic             count_start,
    output logic             count_abort,
    input  logic             count_ready,
    input  logic             count_done,
    input  logic [WIDTH-1:0] count,
    output logic [2:0]       band,
    output logic             done,
    output logic             fail,
    output logic [2:0]       other,        // the other band of the bracket, for a lock time-out
    output logic             other_valid
);

    typedef enum logic [1:0] {IDLE, SETTLE_WAIT, MEASURE} state_t;

    state_t           state;
    logic [2:0]       timer;
    logic [1:0]       step;          // 0 to 2 search the bits, 3 is the fourth count
    logic [2:0]       faster;        // slowest band that counted TARGET or more
    logic             fast_valid;
    logic [WIDTH-1:0] fast_count;
    logic             slow_valid;
    logic [WIDTH-1:0] slow_count;    // count of faster + 1

    // BAND RULE
    // The band nearest TARGET is kept, the faster on a tie, unless that is the slower band with
    // a count under CLIMB_MIN. Without a slower band in the bracket the faster one is kept.
    function automatic logic keep_slower(input logic [WIDTH-1:0] fast_n, input logic [WIDTH-1:0] slow_n,
                                         input logic slow_known);
        logic [WIDTH:0] below;
        logic [WIDTH:0] above;
        below = (WIDTH+1)'(TARGET) - {1'b0, slow_n};
        above = {1'b0, fast_n} - (WIDTH+1)'(TARGET);
        if (!slow_known || slow_n < WIDTH'(CLIMB_MIN) || fast_n < WIDTH'(TARGET))
            return 1'b0;
        return below < above;
    endfunction

    logic             slower_kept;
    logic [WIDTH-1:0] fast_now;

    assign fast_now    = fast_valid ? fast_count : count;
    assign slower_kept = keep_slower(fast_now, slow_count, slow_valid);
    assign busy        = (state != IDLE);
    assign count_start = (state == SETTLE_WAIT) && (timer == 3'(SETTLE - 1)) && count_ready && !abort;
    assign count_abort = (state == MEASURE) && abort;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            step        <= '0;
            faster      <= '0;
            fast_valid  <= 1'b0;
            fast_count  <= '0;
            slow_valid  <= 1'b0;
            slow_count  <= '0;
            band        <= 3'd4;
            done        <= 1'b0;
            fail        <= 1'b0;
            other       <= '0;
            other_valid <= 1'b0;
        end else if (abort) begin
            // Results are left as they are, and the next start clears them.
            state <= IDLE;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        step        <= '0;
                        faster      <= '0;
                        fast_valid  <= 1'b0;
                        slow_valid  <= 1'b0;
                        fail        <= 1'b0;
                        other_valid <= 1'b0;
                        band        <= 3'd4;
                        timer       <= '0;
                        state       <= SETTLE_WAIT;
                    end
                end

                SETTLE_WAIT: begin
                    if (timer != 3'(SETTLE - 1))
                        timer <= timer + 1'b1;
                    else if (count_ready)
                        state <= MEASURE;
                end

                MEASURE: begin
                    if (count_done) begin
                        timer <= '0;
                        state <= SETTLE_WAIT;
                        if (step != 2'd3) begin
                            // SEARCH STEP
                            // A count of TARGET or more is too fast, so the slower half is kept.
                            if (count >= WIDTH'(TARGET)) begin
                                faster     <= band;
                                fast_valid <= 1'b1;
                                fast_count <= count;
                            end else begin
                                slow_valid <= 1'b1;
                                slow_count <= count;
                            end
                            step <= step + 1'b1;
                            if (step == 2'd0)
                                band <= (count >= WIDTH'(TARGET)) ? 3'd6 : 3'd2;
                            else if (step == 2'd1)
                                band <= (count >= WIDTH'(TARGET)) ? band + 3'd1 : band - 3'd1;
                            else if (count >= WIDTH'(TARGET))
                                band <= keep_slower(count, slow_count, slow_valid) ? band + 3'd1 : band;
                            else if (!fast_valid)
                                band <= 3'd0;    // band 0 is never tried by the search itself
                            else
                                band <= keep_slower(fast_count, count, 1'b1) ? band : faster;
                        end else begin
                            // FOURTH COUNT
                            // Band 0 is counted here when the search stopped above it, and the
                            // rule is then applied with both counts of the bracket.
                            state <= IDLE;
                            done  <= 1'b1;
                            if (!fast_valid) begin
                                fast_valid <= 1'b1;
                                fast_count <= count;
                                band       <= slower_kept ? 3'd1 : 3'd0;
                                fail       <= !slower_kept &&
                                              (count < WIDTH'(FAIL_LOW) || count > WIDTH'(FAIL_HIGH));
                                other       <= slower_kept ? 3'd0 : 3'd1;
                                other_valid <= 1'b1;
                            end else begin
                                fail        <= count < WIDTH'(FAIL_LOW) || count > WIDTH'(FAIL_HIGH);
                                other       <= (band == faster) ? faster + 3'd1 : faster;
                                other_valid <= (band == faster) ? slow_valid : 1'b1;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
