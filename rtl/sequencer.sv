`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES = 80,
    parameter int HOLD_CYCLES = 150
) (
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic       recalibrate,
    input  logic       manual,
    input  logic [3:0] manual_band,
    output logic       search_start,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [3:0] search_band,
    output logic       lock_enable,
    input  logic       lock_locked,
    input  logic       lock_lost,
    input  logic       lol_clear,
    output logic [3:0] band,
    output logic       hold,
    output logic       pd,
    output logic       en,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail
);
    localparam int LONGEST = BIAS_CYCLES > HOLD_CYCLES ? BIAS_CYCLES : HOLD_CYCLES;
    localparam int TIMER_BITS = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {POWER_DOWN, BIAS, CALIBRATE, SEARCH, SETTLE, CLOSED, FAIL} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic                  manual_active;
    logic [3:0]            manual_band_held;

    assign search_start = state == CALIBRATE && !manual;
    assign lock_enable = state == CLOSED;
    assign band = manual_active ? manual_band_held : search_band;
    assign locked = lock_enable && lock_locked;

    // pd, en, hold and cal_fail come straight from flops to keep them free of glitches
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state <= POWER_DOWN;
            timer <= '0;
            manual_active <= 1'b0;
            manual_band_held <= 4'b1000;
            pd <= 1'b1;
            en <= 1'b0;
            hold <= 1'b1;
            cal_fail <= 1'b0;
        end else begin
            case (state)
                POWER_DOWN: begin
                    pd <= 1'b0;
                    timer <= '0;
                    state <= BIAS;
                end

                BIAS: begin
                    if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) begin
                        en <= 1'b1;
                        state <= CALIBRATE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                CALIBRATE: begin
                    hold <= 1'b1;
                    cal_fail <= 1'b0;
                    timer <= '0;
                    manual_active <= manual;
                    manual_band_held <= manual_band;
                    if (manual)
                        state <= SETTLE;
                    else
                        state <= SEARCH;
                end

                // the plate settles from the moment hold rises, so the hold timer runs through the search
                SEARCH: begin
                    if (timer != TIMER_BITS'(HOLD_CYCLES - 1))
                        timer <= timer + 1'b1;
                    if (search_done) begin
                        if (search_fail) begin
                            hold <= 1'b0;
                            cal_fail <= 1'b1;
                            state <= FAIL;
                        end else begin
                            state <= SETTLE;
                        end
                    end
                end

                SETTLE: begin
                    if (timer == TIMER_BITS'(HOLD_CYCLES - 1)) begin
                        hold <= 1'b0;
                        state <= CLOSED;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                CLOSED: begin
                    if (lock_lost || recalibrate)
                        state <= CALIBRATE;
                end

                FAIL: begin
                    if (recalibrate)
                        state <= CALIBRATE;
                end

                default: state <= POWER_DOWN;
            endcase
        end
    end

    // lol is sticky, a new loss wins over a clear in the same cycle
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            lol <= 1'b0;
        else if (lock_lost)
            lol <= 1'b1;
        else if (lol_clear)
            lol <= 1'b0;
    end
endmodule
