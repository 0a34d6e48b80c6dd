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

    logic                  enable_meta, enable_sync, enable_last;
    logic [COUNT_BITS-1:0] counter, held;
    logic                  ack;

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
    always_ff @(posedge div2 or negedge rst_div2_n) begin
        if (!rst_div2_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            enable_last <= 1'b0;
            counter <= '0;
            held <= '0;
            ack <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
            enable_last <= enable_sync;

            if (enable_sync) begin
                if (!enable_last) begin
                    counter <= COUNT_BITS'(1);
                    ack <= 1'b0;
                end else if (counter != '1) begin
                    counter <= counter + 1'b1;
                end
            end else if (enable_last) begin
                held <= counter;
                ack <= 1'b1;
            end
        end
    end
endmodule
