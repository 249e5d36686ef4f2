// Successive approximation of the duty code, each bit decided by a swapped pair of comparator decisions.
`timescale 1ns / 1ps

module duty_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       duty_high,   // comparator output, synchronised
    output logic [5:0] code,
    output logic [5:0] settled,     // code of the last search that ran to its end
    output logic       cmp_clk,
    output logic       cmp_swap,
    output logic       busy,
    output logic       done,
    output logic       fail
);

    // BIT TIMING
    // A bit lasts five comparator clocks of eight reference cycles, counted by phase. The code
    // and the swap change where cmp_clk falls. Decision A is latched at the rising edge 28 cycles
    // (3.5 comparator clocks) after the code changes and read at the next falling edge, with
    // cmp_swap low, and decision B one comparator clock later with cmp_swap high.
    localparam logic [5:0] LAST_PHASE = 6'd39;
    localparam logic [5:0] READ_A     = 6'd31;
    localparam logic [5:0] READ_B     = 6'd39;

    logic [5:0] phase;
    logic [5:0] next_phase;
    logic [2:0] bit_index;
    logic       first;
    logic       too_high;
    logic [5:0] decided;       // code with the bit under test settled

    assign next_phase = (phase == LAST_PHASE) ? 6'd0 : phase + 1'b1;

    // The bit is cleared only when both decisions say the duty is high. Decisions that disagree
    // mean the duty is within the comparator's offset of 50 %, and the bit is kept.
    assign too_high = first && !duty_high;
    assign decided  = too_high ? code & ~(6'd1 << bit_index) : code;

    // An abort puts the settled code back, so no trial code outlives its search.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= '0;
            bit_index <= '0;
            first     <= 1'b0;
            code      <= 6'd32;
            settled   <= 6'd32;
            cmp_clk   <= 1'b0;
            cmp_swap  <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else if (abort) begin
            phase    <= '0;
            code     <= settled;
            cmp_clk  <= 1'b0;
            cmp_swap <= 1'b0;
            busy     <= 1'b0;
            done     <= 1'b0;
            fail     <= 1'b0;
        end else if (start) begin
            phase     <= '0;
            bit_index <= 3'd5;
            code      <= 6'd32;
            cmp_clk   <= 1'b0;
            cmp_swap  <= 1'b0;
            busy      <= 1'b1;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else if (busy) begin
            phase   <= next_phase;
            cmp_clk <= next_phase[2];

            if (phase == READ_A) begin
                first    <= duty_high;
                cmp_swap <= 1'b1;
            end

            if (phase == READ_B) begin
                cmp_swap <= 1'b0;
                if (bit_index != 3'd0) begin
                    bit_index <= bit_index - 1'b1;
                    code      <= decided | (6'd1 << (bit_index - 1'b1));
                end else begin
                    busy    <= 1'b0;
                    cmp_clk <= 1'b0;
                    done    <= 1'b1;
                    code    <= decided;
                    settled <= decided;
                    fail    <= decided == 6'd0 || decided == 6'd63;
                end
            end
        end
    end

endmodule
