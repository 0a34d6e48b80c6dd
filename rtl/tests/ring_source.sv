`timescale 1ns / 1ps

module ring_source (
    input  logic [3:0] band,
    input  logic       hold,
    input  logic       pd,
    input  logic       en,
    output logic       div2,
    output logic       fb
);
    real band_frequency [16];
    real scale = 1.0;
    real fine_range = 0.147;
    real target = 400.0e6;
    real disturbance = 1.0;
    bit  dead = 1'b0;
    int  edges = 0;

    initial begin
        for (int b = 0; b < 16; b++)
            band_frequency[b] = 250.0e6 + 20.0e6 * b;
        div2 = 1'b0;
        fb = 1'b0;
    end

    // ideal loop once hold is low, limited to the fine range around the band
    function automatic real frequency();
        real free_running, low, high;
        if (pd || !en || dead)
            return 0.0;
        free_running = band_frequency[band] * scale * disturbance;
        if (hold)
            return free_running;
        low = free_running * (1.0 - fine_range);
        high = free_running * (1.0 + fine_range);
        return target < low ? low : (target > high ? high : target);
    endfunction

    // div2 toggles once a ring period, fb every eight
    always begin
        real f;
        f = frequency();
        if (f <= 0.0) begin
            #1;
        end else begin
            #(1.0e9 / f);
            div2 = ~div2;
            edges++;
            if (edges % 8 == 0)
                fb = ~fb;
        end
    end
endmodule
