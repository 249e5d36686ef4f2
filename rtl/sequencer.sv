// Start-up, band search, loop close, lock wait, duty search and relock of the PLL.
`timescale 1ns / 1ps

module sequencer #(
    parameter int HOLD_CYCLES    = 300,    // 3 us at the fastest reference, 100 MHz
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

    output logic       pd,
    output logic       hold,
    output logic [2:0] band,
    output logic       lock,
    output logic       cal_fail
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
    assign lock_run     = (state == CLOSE || state == LOCKED);
    assign search_start = (state == HOLD) && (timer == 12'(HOLD_CYCLES - 1)) && auto_band && !searched;
    assign band         = !auto_band ? band_override :
                          (state == SEARCH) ? search_band : band_kept;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            timer      <= '0;
            retried    <= 1'b0;
            searched   <= 1'b0;
            band_kept  <= 3'd4;
            cal_fail   <= 1'b0;
            duty_start <= 1'b0;
            duty_abort <= 1'b0;
        end else begin
            duty_start <= 1'b0;
            duty_abort <= 1'b0;

            if (!enable) begin
                if (state != OFF)
                    duty_abort <= 1'b1;
                state <= OFF;
            end else begin
                case (state)
                    OFF: begin
                        timer    <= '0;
                        retried  <= 1'b0;
                        searched <= 1'b0;
                        cal_fail <= 1'b0;
                        state    <= HOLD;
                    end

                    HOLD: begin
                        if (timer != 12'(HOLD_CYCLES - 1)) begin
                            timer <= timer + 1'b1;
                        end else begin
                            timer <= '0;
                            if (search_start)
                                state <= SEARCH;
                            else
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

                    // A band that cannot reach the target runs vctrl to a rail and never locks,
                    // so after TIMEOUT_CYCLES the other band of the bracket is tried from hold.
                    CLOSE: begin
                        timer <= timer + 1'b1;
                        if (lock_seen) begin
                            state      <= LOCKED;
                            duty_start <= auto_duty;
                        end else if (auto_band && timer == 12'(TIMEOUT_CYCLES - 1)) begin
                            timer <= '0;
                            if (!retried && search_other_valid) begin
                                retried   <= 1'b1;
                                band_kept <= search_other;
                                state     <= HOLD;
                            end else begin
                                cal_fail <= 1'b1;
                                state    <= FAIL;
                            end
                        end
                    end

                    LOCKED: begin
                        if (lost_seen) begin
                            duty_abort <= 1'b1;
                            state      <= LOST;
                        end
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
