`timescale 1ns / 1ps

module band_search #(
    parameter int STEP_WAIT_CYCLES = 8,
    parameter int TARGET_COUNT = 128,
    parameter int END_TOLERANCE = 5,
    parameter int COUNT_BITS = 9
) (
    input  logic                  clk_ref,
    input  logic                  rst_ref_n,
    input  logic                  start,
    output logic [3:0]            band,
    output logic                  done,
    output logic                  fail,
    output logic                  dead,
    output logic                  count_start,
    input  logic                  count_busy,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count
);
    localparam int TIMER_BITS = $clog2(STEP_WAIT_CYCLES + 1);
    localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(TARGET_COUNT);
    localparam logic [COUNT_BITS-1:0] FAST_LIMIT = COUNT_BITS'(TARGET_COUNT + END_TOLERANCE);
    localparam logic [COUNT_BITS-1:0] SLOW_LIMIT = COUNT_BITS'(TARGET_COUNT - END_TOLERANCE);

    typedef enum logic [1:0] {IDLE, WAIT, COUNT} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [2:0]            step;
    logic [3:0]            trial_bit;
    logic [3:0]            fourth_band;
    logic [COUNT_BITS-1:0] fourth_count;
    logic                  fast;
    logic                  neighbour_nearer;
    logic [3:0]            nearer_band;
    logic [COUNT_BITS-1:0] nearer_count;

    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] value);
        return value > TARGET ? value - TARGET : TARGET - value;
    endfunction

    // the count starts exactly STEP_WAIT_CYCLES after the band moved
    assign count_start = state == WAIT && timer == TIMER_BITS'(STEP_WAIT_CYCLES - 1) && !count_busy;

    assign trial_bit = 4'b1000 >> step;
    assign fast = count > TARGET;
    assign neighbour_nearer = distance(count) < distance(fourth_count);
    assign nearer_band = neighbour_nearer ? band : fourth_band;
    assign nearer_count = neighbour_nearer ? count : fourth_count;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state <= IDLE;
            timer <= '0;
            step <= '0;
            band <= 4'b1000;
            fourth_band <= '0;
            fourth_count <= '0;
            done <= 1'b0;
            fail <= 1'b0;
            dead <= 1'b0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        band <= 4'b1000;
                        step <= '0;
                        timer <= '0;
                        fail <= 1'b0;
                        dead <= 1'b0;
                        state <= WAIT;
                    end
                end

                WAIT: begin
                    if (count_start)
                        state <= COUNT;
                    else if (timer != TIMER_BITS'(STEP_WAIT_CYCLES - 1))
                        timer <= timer + 1'b1;
                end

                COUNT: begin
                    if (count_done) begin
                        timer <= '0;

                        if (count == '0) begin
                            // dead ring: stop on the band under test
                            fail <= 1'b1;
                            dead <= 1'b1;
                            done <= 1'b1;
                            state <= IDLE;
                        end else if (step != 3'd4) begin
                            // binary steps
                            if (step == 3'd3) begin
                                // the fifth count takes the fourth trial's neighbour on the
                                // other side of the target, band 0 or 15 itself at an end
                                fourth_band <= band;
                                fourth_count <= count;
                                if (fast)
                                    band <= band - 1'b1;
                                else if (band != 4'hf)
                                    band <= band + 1'b1;
                            end else begin
                                band <= (fast ? band & ~trial_bit : band) | (trial_bit >> 1);
                            end
                            step <= step + 1'b1;
                            state <= WAIT;
                        end else begin
                            // fifth count: keep the nearer band, fail on an end band off target
                            band <= nearer_band;
                            if ((nearer_band == 4'h0 && nearer_count > FAST_LIMIT) ||
                                (nearer_band == 4'hf && nearer_count < SLOW_LIMIT))
                                fail <= 1'b1;
                            done <= 1'b1;
                            state <= IDLE;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end
endmodule
