`timescale 1ns / 1ps

module freq_counter #(
    parameter int WINDOW_CYCLES = 16,
    parameter int DEAD_CYCLES = 32,
    parameter int COUNT_BITS = 9
) (
    input  logic                  clk_ref,
    input  logic                  rst_ref_n,
    input  logic                  div2,
    input  logic                  rst_div2_n,
    input  logic                  start,
    output logic                  busy,
    output logic                  done,
    output logic [COUNT_BITS-1:0] count
);
    localparam int TIMER_BITS = $clog2(DEAD_CYCLES + 1);

    typedef enum logic [1:0] {IDLE, WINDOW, ANSWER} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic                  enable;
    logic                  ack_meta, ack_sync, ack_cleared;

    localparam int PRESCALE_BITS = 2;
    localparam int MIDDLE_BITS = 3;
    localparam int UPPER_BITS = COUNT_BITS - PRESCALE_BITS - MIDDLE_BITS;

    logic                     enable_meta, enable_sync, enable_last, drained_once, drained;
    logic [PRESCALE_BITS-1:0] prescale;
    logic [MIDDLE_BITS-1:0]   middle;
    logic [UPPER_BITS-1:0]    upper;
    logic                     middle_carry, upper_carry, saturated;
    logic [COUNT_BITS-1:0]    held;
    logic                     ack;

    assign busy = state != IDLE;

    // reference side: window, answer and dead-ring timeout
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state <= IDLE;
            timer <= '0;
            enable <= 1'b0;
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
            ack_cleared <= 1'b0;
            done <= 1'b0;
            count <= '0;
        end else begin
            ack_meta <= ack;
            ack_sync <= ack_meta;
            done <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        enable <= 1'b1;
                        timer <= '0;
                        ack_cleared <= 1'b0;
                        state <= WINDOW;
                    end
                end

                WINDOW: begin
                    timer <= timer + 1'b1;
                    if (!ack_sync)
                        ack_cleared <= 1'b1;
                    if (timer == TIMER_BITS'(WINDOW_CYCLES - 1)) begin
                        enable <= 1'b0;
                        state <= ANSWER;
                    end
                end

                ANSWER: begin
                    timer <= timer + 1'b1;
                    if (!ack_sync)
                        ack_cleared <= 1'b1;

                    // the held word is read only after ack has been seen low in this
                    // count, so a ring that stopped can never return an old word
                    if (ack_sync && ack_cleared) begin
                        count <= held;
                        done <= 1'b1;
                        state <= IDLE;
                    end else if (timer == TIMER_BITS'(DEAD_CYCLES - 1)) begin
                        count <= '0;
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // div2 side: count while the synchronised enable is high, hold the word after
    // The count is split into a prescaler, a middle and an upper part, each carrying into the next through a
    // flop, so that no increment wider than four bits sits between two div2 flops. A carry reaches the upper
    // part two edges after the prescaler wraps, so the word is held two edges after the count stops. A carry
    // out of the upper part saturates the held word at all ones, as a single saturating counter would.
    always_ff @(posedge div2 or negedge rst_div2_n) begin
        if (!rst_div2_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            enable_last <= 1'b0;
            drained_once <= 1'b0;
            drained <= 1'b0;
            prescale <= '0;
            middle <= '0;
            upper <= '0;
            middle_carry <= 1'b0;
            upper_carry <= 1'b0;
            saturated <= 1'b0;
            held <= '0;
            ack <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
            enable_last <= enable_sync;
            drained_once <= enable_last;
            drained <= drained_once;

            if (enable_sync && !enable_last) begin
                prescale <= PRESCALE_BITS'(1);
                middle <= '0;
                upper <= '0;
                middle_carry <= 1'b0;
                upper_carry <= 1'b0;
                saturated <= 1'b0;
                ack <= 1'b0;
            end else begin
                if (enable_sync)
                    prescale <= prescale + 1'b1;
                middle_carry <= enable_sync && prescale == '1;
                middle <= middle + MIDDLE_BITS'(middle_carry);
                upper_carry <= middle_carry && middle == '1;
                upper <= upper + UPPER_BITS'(upper_carry);
                if (upper_carry && upper == '1)
                    saturated <= 1'b1;
            end

            if (drained && !drained_once) begin
                held <= saturated ? '1 : {upper, middle, prescale};
                ack <= 1'b1;
            end
        end
    end
endmodule
