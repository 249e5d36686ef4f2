// Start-up, band search, loop close, lock wait, duty search, ready and relock of the PLL.
`timescale 1ns / 1ps

module sequencer #(
    parameter int HOLD_CYCLES    = 128,    // 1.28 us at 100 MHz, over 1.25 times the slowest measured hold settling
    parameter int TIMEOUT_CYCLES = 2048    // loop close to lock, over the slowest pull-in and four windows
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       auto_band,
    input  logic       auto_duty,
    input  logic       relock,
    input  logic [2:0] band_override,

    output logic       search_start,
    output logic       search_abort,
    input  logic       search_busy,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [2:0] search_band,
    input  logic [2:0] search_other,
    input  logic       search_other_valid,

    output logic       lock_run,
    input  logic       lock_seen,
    input  logic       lost_seen,

    output logic       duty_start,
    output logic       duty_abort,
    input  logic       duty_busy,
    input  logic       duty_done,

    output logic       pd,
    output logic       hold,
    output logic [2:0] band,
    output logic       lock,
    output logic       ready,
    output logic       cal_fail,
    output logic       lock_timeout
);

    typedef enum logic [2:0] {OFF, HOLD, SEARCH, CLOSE, LOCKED, LOST, FAIL} state_t;

    state_t      state;
    logic [11:0] timer;
    logic        retried;        // the other band of the bracket has been tried
    logic        searched;       // a search has been made since the last start
    logic [2:0]  band_kept;

    // OUTPUTS
    // hold is asserted from reset and released only to close the loop, so vctrl is held at
    // vhold for HOLD_CYCLES before every count of the search and before every loop close.
    assign pd           = (state == OFF);
    assign hold         = !(state == CLOSE || state == LOCKED || state == LOST);
    assign lock         = (state == LOCKED);
    assign ready        = lock && (duty_done || !auto_duty);
    assign lock_run     = (state == CLOSE || state == LOCKED);
    assign search_start = enable && (state == HOLD) && (timer == 12'(HOLD_CYCLES - 1)) && auto_band
                          && !searched && !search_busy;

    // SUB-SEARCH ABORT
    // Each sub-search is held in abort outside the state that runs it, so a search left by a
    // cleared enable can never finish later on a band or code that another state has set. The
    // duty search is also held in abort with auto_duty clear, so every search that ends has run
    // wholly under auto_duty.
    assign search_abort = (state != SEARCH) && !search_start;
    assign duty_abort   = (state != LOCKED) || !auto_duty;
    assign band         = !auto_band ? band_override :
                          (state == SEARCH) ? search_band : band_kept;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            timer      <= '0;
            retried    <= 1'b0;
            searched   <= 1'b0;
            band_kept  <= 3'd4;
            cal_fail     <= 1'b0;
            lock_timeout <= 1'b0;
            duty_start   <= 1'b0;
        end else begin
            duty_start <= 1'b0;

            if (!enable) begin
                state <= OFF;
            end else begin
                case (state)
                    OFF: begin
                        timer    <= '0;
                        retried  <= 1'b0;
                        searched     <= 1'b0;
                        cal_fail     <= 1'b0;
                        lock_timeout <= 1'b0;
                        state        <= HOLD;
                    end

                    // The hold is stretched while an aborted search is still winding down.
                    HOLD: begin
                        if (timer != 12'(HOLD_CYCLES - 1)) begin
                            timer <= timer + 1'b1;
                        end else if (search_start) begin
                            timer <= '0;
                            state <= SEARCH;
                        end else if (!auto_band || searched) begin
                            timer <= '0;
                            state <= CLOSE;
                        end
                    end

                    SEARCH: begin
                        if (search_done) begin
                            searched  <= 1'b1;
                            band_kept <= search_band;
                            if (search_fail) begin
                                cal_fail <= 1'b1;
                                state    <= FAIL;
                            end else begin
                                state <= CLOSE;
                            end
                        end
                    end

                    // A band that cannot reach the target runs vctrl to a rail and never locks. After
                    // TIMEOUT_CYCLES the search's other band of the bracket is tried from hold. A
                    // band set by hand is never changed here, so the time-out only reports.
                    CLOSE: begin
                        timer <= timer + 1'b1;
                        if (lock_seen && !duty_busy) begin
                            state <= LOCKED;
                        end else if (!lock_seen && timer == 12'(TIMEOUT_CYCLES - 1)) begin
                            timer <= '0;
                            if (auto_band && !retried && search_other_valid) begin
                                retried   <= 1'b1;
                                band_kept <= search_other;
                                state     <= HOLD;
                            end else begin
                                cal_fail     <= auto_band;
                                lock_timeout <= 1'b1;
                                state        <= FAIL;
                            end
                        end
                    end

                    // A search starts on entry and whenever auto_duty is set again, since any
                    // clearing of auto_duty has aborted the last one and cleared its done.
                    LOCKED: begin
                        if (lost_seen)
                            state <= LOST;
                        else if (auto_duty && !duty_busy && !duty_done && !duty_start)
                            duty_start <= 1'b1;
                    end

                    LOST: begin
                        if (relock) begin
                            timer    <= '0;
                            retried  <= 1'b0;
                            searched <= 1'b0;
                            state    <= HOLD;
                        end
                    end

                    FAIL: ;

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
