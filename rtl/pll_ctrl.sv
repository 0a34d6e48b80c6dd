`timescale 1ns / 1ps

module pll_ctrl #(
    parameter int BIAS_CYCLES = 80,
    parameter int STEP_WAIT_CYCLES = 8,
    parameter int WINDOW_CYCLES = 16,
    parameter int TARGET_COUNT = 128,
    parameter int HOLD_CYCLES = 150,
    parameter int DEAD_CYCLES = 32,
    parameter int END_TOLERANCE = 5,
    parameter int LOCK_TOLERANCE = 1,
    parameter int LOSS_TOLERANCE = 3,
    parameter int LOCK_WINDOWS = 2,
    parameter logic [15:0] FREQ_RESET = 16'hc000
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             div2,
    input  logic             fb,
    input  logic             reg_write,
    input  logic [3:0]       reg_address,
    input  logic [15:0]      reg_data,
    output logic [15:0]      reg_read,
    output logic [3:0]       band,
    output logic             hold,
    output logic             pd,
    output logic             en,
    output logic             locked,
    output logic             lol,
    output logic             cal_fail,
    output logic [3:0][15:0] freq,
    output logic [3:0][3:0]  phase,
    output logic [3:0]       load
);
    localparam int COUNT_BITS = 9;

    logic                  rst_ref_n, rst_div2_n;
    logic                  count_start, count_busy, count_done;
    logic [COUNT_BITS-1:0] count;
    logic                  search_start, search_done, search_fail, search_dead, search_count_start;
    logic [3:0]            search_band;
    logic                  lock_enable, lock_locked, lock_lost, lock_count_start;
    logic                  lol_clear, recalibrate, manual;
    logic [3:0]            manual_band;

    // lock is judged on div2 counts alone, so the divider output is not needed here
    logic unused;
    assign unused = fb;

    reset_sync reset_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    reset_sync reset_div2 (.clk(div2), .rst_n(rst_n), .rst_sync_n(rst_div2_n));

    // the search and the lock detector never count at the same time
    assign count_start = search_count_start || lock_count_start;

    freq_counter #(
        .WINDOW_CYCLES(WINDOW_CYCLES),
        .DEAD_CYCLES(DEAD_CYCLES),
        .COUNT_BITS(COUNT_BITS)
    ) frequency (
        .clk_ref(clk_ref),
        .rst_ref_n(rst_ref_n),
        .div2(div2),
        .rst_div2_n(rst_div2_n),
        .start(count_start),
        .busy(count_busy),
        .done(count_done),
        .count(count)
    );

    band_search #(
        .STEP_WAIT_CYCLES(STEP_WAIT_CYCLES),
        .TARGET_COUNT(TARGET_COUNT),
        .END_TOLERANCE(END_TOLERANCE),
        .COUNT_BITS(COUNT_BITS)
    ) search (
        .clk_ref(clk_ref),
        .rst_ref_n(rst_ref_n),
        .start(search_start),
        .band(search_band),
        .done(search_done),
        .fail(search_fail),
        .dead(search_dead),
        .count_start(search_count_start),
        .count_busy(count_busy),
        .count_done(count_done),
        .count(count)
    );

    lock_detector #(
        .TARGET_COUNT(TARGET_COUNT),
        .LOCK_TOLERANCE(LOCK_TOLERANCE),
        .LOSS_TOLERANCE(LOSS_TOLERANCE),
        .LOCK_WINDOWS(LOCK_WINDOWS),
        .COUNT_BITS(COUNT_BITS)
    ) lock (
        .clk_ref(clk_ref),
        .rst_ref_n(rst_ref_n),
        .enable(lock_enable),
        .count_start(lock_count_start),
        .count_busy(count_busy),
        .count_done(count_done),
        .count(count),
        .locked(lock_locked),
        .lost(lock_lost)
    );

    sequencer #(
        .BIAS_CYCLES(BIAS_CYCLES),
        .HOLD_CYCLES(HOLD_CYCLES)
    ) control (
        .clk_ref(clk_ref),
        .rst_ref_n(rst_ref_n),
        .recalibrate(recalibrate),
        .manual(manual),
        .manual_band(manual_band),
        .search_start(search_start),
        .search_done(search_done),
        .search_fail(search_fail),
        .search_band(search_band),
        .lock_enable(lock_enable),
        .lock_locked(lock_locked),
        .lock_lost(lock_lost),
        .lol_clear(lol_clear),
        .band(band),
        .hold(hold),
        .pd(pd),
        .en(en),
        .locked(locked),
        .lol(lol),
        .cal_fail(cal_fail)
    );

    registers #(
        .COUNT_BITS(COUNT_BITS),
        .FREQ_RESET(FREQ_RESET)
    ) register_block (
        .clk_ref(clk_ref),
        .rst_ref_n(rst_ref_n),
        .reg_write(reg_write),
        .reg_address(reg_address),
        .reg_data(reg_data),
        .reg_read(reg_read),
        .locked(locked),
        .lol(lol),
        .cal_fail(cal_fail),
        .dead(search_dead),
        .band(band),
        .count(count),
        .lol_clear(lol_clear),
        .recalibrate(recalibrate),
        .manual(manual),
        .manual_band(manual_band),
        .freq(freq),
        .phase(phase),
        .load(load)
    );
endmodule
