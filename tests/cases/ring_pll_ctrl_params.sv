module pll_ctrl #(
    parameter int BIAS_CYCLES = 40,
    parameter int STEP_WAIT_CYCLES = 8
) (
    input logic clk_ref
);
endmodule
