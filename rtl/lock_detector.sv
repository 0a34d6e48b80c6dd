`timescale 1ns / 1ps

module lock_detector #(
    parameter int TARGET_COUNT = 128,
    parameter int LOCK_TOLERANCE = 1,
    parameter int LOSS_TOLERANCE = 3,
    parameter int LOCK_WINDOWS = 2,
    parameter int COUNT_BITS = 9
) (
    input  logic                  clk_ref,
    input  logic                  rst_ref_n,
    input  logic                  enable,
    output logic                  count_start,
    input  logic                  count_busy,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  locked,
    output logic                  lost
);
    localparam int WINDOW_BITS = $clog2(LOCK_WINDOWS + 1);
    localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(TARGET_COUNT);

    logic                   window_open;
    logic [WINDOW_BITS-1:0] good_windows;
    logic [COUNT_BITS-1:0]  distance;

    assign count_start = enable && !window_open && !count_busy;
    assign distance = count > TARGET ? count - TARGET : TARGET - count;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            window_open <= 1'b0;
            good_windows <= '0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (!enable) begin
                window_open <= 1'b0;
                good_windows <= '0;
                locked <= 1'b0;
            end else if (count_start) begin
                window_open <= 1'b1;
            end else if (window_open && count_done) begin
                window_open <= 1'b0;

                if (locked) begin
                    if (distance >= COUNT_BITS'(LOSS_TOLERANCE)) begin
                        locked <= 1'b0;
                        lost <= 1'b1;
                        good_windows <= '0;
                    end
                end else if (distance <= COUNT_BITS'(LOCK_TOLERANCE)) begin
                    if (good_windows == WINDOW_BITS'(LOCK_WINDOWS - 1))
                        locked <= 1'b1;
                    else
                        good_windows <= good_windows + 1'b1;
                end else begin
                    good_windows <= '0;
                end
            end
        end
    end
endmodule
