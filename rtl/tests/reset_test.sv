`timescale 1ns / 1ps

module reset_test;
    localparam int OUTPUT_BITS = 16 + 4 + 6 + 64 + 16 + 4;

    logic             clk_ref = 1'b0;
    logic             rst_n = 1'b1;
    logic             div2, fb;
    logic             reg_write = 1'b0;
    logic [3:0]       reg_address = 4'h0;
    logic [15:0]      reg_data = 16'h0000;
    logic [15:0]      reg_read;
    logic [3:0]       band;
    logic             hold, pd, en, locked, lol, cal_fail;
    logic [3:0][15:0] freq;
    logic [3:0][3:0]  phase;
    logic [3:0]       load;

    logic [OUTPUT_BITS-1:0] outputs, unknown;
    bit                     sampling = 1'b0;

    pll_ctrl dut (.*);

    ring_source ring (.band(band), .hold(hold), .pd(pd), .en(en), .div2(div2), .fb(fb));

    always #20 clk_ref = ~clk_ref;

    assign outputs = {reg_read, band, hold, pd, en, locked, lol, cal_fail, freq, phase, load};

    // every output bit that is ever x or z from reset assertion on
    initial begin
        unknown = '0;
        wait (sampling);
        forever begin
            for (int i = 0; i < OUTPUT_BITS; i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
            #1;
        end
    end

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        reg_write = 1'b1;
        reg_address = address;
        reg_data = data;
        @(negedge clk_ref);
        reg_write = 1'b0;
    endtask

    initial begin
        int count;

        #13;
        rst_n = 1'b0;
        #0.1;
        sampling = 1'b1;
        #400;
        rst_n = 1'b1;

        // every register address read and written while the loop calibrates and locks
        for (int address = 0; address < 16; address++) begin
            @(negedge clk_ref);
            reg_address = 4'(address);
        end
        write(4'h4, 16'h8000);
        write(4'h9, 16'h0005);
        write(4'h3, 16'h000f);
        wait (locked || cal_fail);
        repeat (100) @(posedge clk_ref);
        write(4'h0, 16'h0002);
        write(4'h1, 16'h0002);
        repeat (400) @(posedge clk_ref);

        // reset again while running
        rst_n = 1'b0;
        #400;
        rst_n = 1'b1;
        repeat (50) @(posedge clk_ref);

        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            count += unknown[i];
        $display("reset_x_outputs = %0d", count);
        $finish;
    end

    initial begin
        #200000;
        $display("reset test timed out");
        $fatal(1);
    end
endmodule
