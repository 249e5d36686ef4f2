// Control logic of the PLL: calibration, lock detection, duty trim and registers.
`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,       // asynchronous

    // REGISTER PORT
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    // ANALOG CORE
    input  logic        fb_clk,
    input  logic        fb_quad,
    input  logic        duty_high,
    output logic        pd,
    output logic        hold,
    output logic [2:0]  band,
    output logic [1:0]  icp,
    output logic [5:0]  code,
    output logic        cmp_clk,
    output logic        cmp_swap,
    output logic        lock,
    output logic        ready        // lock held and the duty trim settled
);

    localparam int WIDTH = 10;

    logic             rst_sync_n;
    logic             quad_sampled;
    logic             duty_high_sync;

    logic             enable, auto_band, auto_duty, relock;
    logic [2:0]       band_override;
    logic [1:0]       icp_reg;
    logic [5:0]       duty_override;
    logic             lost_lock;

    logic             search_start, search_abort, search_busy, search_done, search_fail, search_other_valid;
    logic [2:0]       search_band, search_other;
    logic             lock_run, lock_seen, lost_seen;
    logic             duty_start, duty_abort, duty_busy, duty_done, duty_fail;
    logic [5:0]       duty_code, duty_settled;
    logic             seq_pd, seq_hold, seq_lock, seq_ready, cal_fail, lock_timeout;
    logic [2:0]       seq_band;

    logic             window_start, window_abort, window_enable, window_ready, window_done;
    logic             search_count_start, search_count_abort, lock_count_start, lock_count_abort;
    logic [WIDTH-1:0] window_count;
    logic [WIDTH-1:0] fb_count;
    logic             fb_busy;

    // RESET AND SYNCHRONISERS
    sync_bit reset_sync (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .d    (1'b1),
        .q    (rst_sync_n)
    );

    // The first flop samples fb_quad at the rising reference edge, which is the lock detector's
    // phase check, and the second guards against metastability while the loop is unlocked.
    sync_bit quad_sync (
        .clk  (ref_clk),
        .rst_n(rst_sync_n),
        .d    (fb_quad),
        .q    (quad_sampled)
    );

    sync_bit duty_sync (
        .clk  (ref_clk),
        .rst_n(rst_sync_n),
        .d    (duty_high),
        .q    (duty_high_sync)
    );

    // FB_CLK COUNT
    fb_counter #(.WIDTH(WIDTH)) counter (
        .fb_clk(fb_clk),
        .rst_n (rst_n),
        .enable(window_enable),
        .count (fb_count),
        .busy  (fb_busy)
    );

    fb_window #(.WIDTH(WIDTH)) window (
        .clk     (ref_clk),
        .rst_n   (rst_sync_n),
        .start   (window_start),
        .abort   (window_abort),
        .fb_busy (fb_busy),
        .fb_count(fb_count),
        .enable  (window_enable),
        .ready   (window_ready),
        .done    (window_done),
        .count   (window_count)
    );

    // The search and the lock detector never run together.
    assign window_start = search_count_start | lock_count_start;
    assign window_abort = search_count_abort | lock_count_abort;

    // CALIBRATION AND LOCK
    band_search #(.WIDTH(WIDTH)) search (
        .clk        (ref_clk),
        .rst_n      (rst_sync_n),
        .start      (search_start),
        .abort      (search_abort),
        .busy       (search_busy),
        .count_start(search_count_start),
        .count_abort(search_count_abort),
        .count_ready(window_ready),
        .count_done (window_done),
        .count      (window_count),
        .band       (search_band),
        .done       (search_done),
        .fail       (search_fail),
        .other      (search_other),
        .other_valid(search_other_valid)
    );

    lock_detect #(.WIDTH(WIDTH)) detector (
        .clk         (ref_clk),
        .rst_n       (rst_sync_n),
        .run         (lock_run),
        .quad_sampled(quad_sampled),
        .count_start (lock_count_start),
        .count_abort (lock_count_abort),
        .count_ready (window_ready),
        .count_done  (window_done),
        .count       (window_count),
        .lock        (lock_seen),
        .lost        (lost_seen)
    );

    duty_search trim (
        .clk      (ref_clk),
        .rst_n    (rst_sync_n),
        .start    (duty_start),
        .abort    (duty_abort),
        .duty_high(duty_high_sync),
        .code     (duty_code),
        .settled  (duty_settled),
        .cmp_clk  (cmp_clk),
        .cmp_swap (cmp_swap),
        .busy     (duty_busy),
        .done     (duty_done),
        .fail     (duty_fail)
    );

    sequencer control (
        .clk               (ref_clk),
        .rst_n             (rst_sync_n),
        .enable            (enable),
        .auto_band         (auto_band),
        .auto_duty         (auto_duty),
        .relock            (relock),
        .band_override     (band_override),
        .search_start      (search_start),
        .search_abort      (search_abort),
        .search_busy       (search_busy),
        .search_done       (search_done),
        .search_fail       (search_fail),
        .search_band       (search_band),
        .search_other      (search_other),
        .search_other_valid(search_other_valid),
        .lock_run          (lock_run),
        .lock_seen         (lock_seen),
        .lost_seen         (lost_seen),
        .duty_start        (duty_start),
        .duty_abort        (duty_abort),
        .duty_busy         (duty_busy),
        .duty_done         (duty_done),
        .pd                (seq_pd),
        .hold              (seq_hold),
        .band              (seq_band),
        .lock              (seq_lock),
        .ready             (seq_ready),
        .cal_fail          (cal_fail),
        .lock_timeout      (lock_timeout)
    );

    // REGISTERS
    pll_regs #(.WIDTH(WIDTH)) registers (
        .clk          (ref_clk),
        .rst_n        (rst_sync_n),
        .addr         (reg_addr),
        .wdata        (reg_wdata),
        .write        (reg_write),
        .rdata        (reg_rdata),
        .enable       (enable),
        .auto_band    (auto_band),
        .auto_duty    (auto_duty),
        .relock       (relock),
        .band_override(band_override),
        .icp          (icp_reg),
        .duty_override(duty_override),
        .band_result  (seq_band),
        .duty_result  (duty_settled),
        .lock         (seq_lock),
        .ready        (seq_ready),
        .lost_event   (lost_seen),
        .cal_fail     (cal_fail),
        .lock_timeout (lock_timeout),
        .duty_done    (duty_done),
        .duty_fail    (duty_fail),
        .count        (window_count),
        .lost_lock    (lost_lock)
    );

    // OUTPUTS TO THE CORE
    // Every control line leaves from a flop so that no decode glitch reaches the analog core.
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            pd    <= 1'b1;
            hold  <= 1'b1;
            band  <= 3'd4;
            icp   <= 2'd3;
            code  <= 6'd32;
            lock  <= 1'b0;
            ready <= 1'b0;
        end else begin
            pd    <= seq_pd;
            hold  <= seq_hold;
            band  <= seq_band;
            icp   <= icp_reg;
            code  <= auto_duty ? duty_code : duty_override;
            lock  <= seq_lock;
            ready <= seq_ready;
        end
    end

endmodule
