`timescale 1ns / 1ps

module registers_test;
    `include "harness.svh"

    // a lane copies its words three lane periods after the toggle: 15 ns at FREQ 15.999 and
    // 400 MHz, 110 ns for a ring near 55 MHz
    localparam real FAST_COPY = 15.0;
    localparam real SLOW_COPY = 110.0;

    logic [3:0][15:0] model_freq, register_freq, fast_freq, slow_freq;
    logic [3:0][3:0]  model_phase, register_phase, fast_phase, slow_phase;
    real              last_change [4];
    real              last_toggle [4];
    int               toggles [4];
    int               torn;
    int               early;

    for (genvar lane = 0; lane < 4; lane++) begin : lanes
        initial begin
            last_change[lane] = -1.0e9;
            last_toggle[lane] = -1.0e9;
            toggles[lane] = 0;
        end

        // words never move within one cycle before a toggle or three after it
        always @(freq[lane] or phase[lane]) begin
            if (rst_n && $realtime - last_toggle[lane] < 3.0 * 40.0 - 0.5)
                early++;
            last_change[lane] = $realtime;
        end

        always @(load[lane]) begin
            logic [15:0] freq_at_toggle;
            logic [3:0]  phase_at_toggle;
            if (rst_n) begin
                toggles[lane]++;
                if ($realtime - last_change[lane] < 40.0 - 0.5)
                    early++;
                last_toggle[lane] = $realtime;
                freq_at_toggle = freq[lane];
                phase_at_toggle = phase[lane];
                fork
                    begin
                        #(FAST_COPY);
                        fast_freq[lane] = freq[lane];
                        fast_phase[lane] = phase[lane];
                        if (fast_freq[lane] !== freq_at_toggle || fast_phase[lane] !== phase_at_toggle)
                            torn++;
                    end
                    begin
                        #(SLOW_COPY);
                        slow_freq[lane] = freq[lane];
                        slow_phase[lane] = phase[lane];
                        if (slow_freq[lane] !== freq_at_toggle || slow_phase[lane] !== phase_at_toggle)
                            torn++;
                    end
                join_none
            end
        end
    end

    task automatic write_now(input logic [3:0] address, input logic [15:0] data);
        reg_write = 1'b1;
        reg_address = address;
        reg_data = data;
        if (address[3:2] == 2'b01)
            register_freq[address[1:0]] = data;
        if (address[3:2] == 2'b10)
            register_phase[address[1:0]] = data[3:0];
    endtask

    task automatic check_reads(input string when);
        logic [15:0] value;
        for (int lane = 0; lane < 4; lane++) begin
            read(4'(4 + lane), value);
            check(value == register_freq[lane], $sformatf("%s: FREQ%0d reads %h", when, lane, value));
            read(4'(8 + lane), value);
            check(value == {12'd0, register_phase[lane]}, $sformatf("%s: PHASE%0d reads %h", when, lane, value));
        end
        for (int address = 12; address < 16; address++) begin
            read(4'(address), value);
            check(value == 16'h0000, $sformatf("%s: address %h reads %h", when, address, value));
        end
    endtask

    initial begin
        logic [15:0] value;
        int          seed;
        int          start_toggles [4];

        torn = 0;
        early = 0;
        ring.scale = 1.03;
        restart();
        #1;

        // reset values, copied by the lanes in reset
        for (int lane = 0; lane < 4; lane++) begin
            register_freq[lane] = 16'hc000;
            register_phase[lane] = 4'h0;
            check(freq[lane] == 16'hc000 && phase[lane] == 4'h0 && load[lane] == 1'b0,
                  $sformatf("lane %0d after reset: %h %h %b", lane, freq[lane], phase[lane], load[lane]));
        end
        check_reads("after reset");
        read(4'h3, value);
        check(value == 16'h0000, $sformatf("LOAD reads %h after reset", value));

        // writes reach only the registers until a load
        for (int lane = 0; lane < 4; lane++) begin
            @(negedge clk_ref);
            write_now(4'(4 + lane), 16'h8000 + 16'(lane) * 16'h1234);
            @(negedge clk_ref);
            write_now(4'(8 + lane), 16'(lane + 3));
        end
        @(negedge clk_ref);
        reg_write = 1'b0;
        check(freq == {4{16'hc000}} && phase == '0 && load == '0, "words moved without a load");
        check_reads("after writes");

        // one lane loaded, the others untouched
        write(4'h3, 16'h0004);
        read(4'h3, value);
        check(value[6] == 1'b1, $sformatf("lane 2 not busy after its load: LOAD reads %h", value));
        repeat (8) @(posedge clk_ref);
        #1;
        read(4'h3, value);
        check(value == 16'h0004, $sformatf("LOAD reads %h after lane 2 loaded", value));
        check(freq[2] == register_freq[2] && phase[2] == register_phase[2], "lane 2 words not loaded");
        check(fast_freq[2] == register_freq[2] && slow_phase[2] == register_phase[2], "lane 2 copy wrong");
        check(freq[0] == 16'hc000 && freq[1] == 16'hc000 && freq[3] == 16'hc000, "other lanes moved");

        // all four
        write(4'h3, 16'h000f);
        repeat (8) @(posedge clk_ref);
        #1;
        check(freq == register_freq && phase == register_phase, "not every lane loaded");
        check(load == 4'b1011, $sformatf("load toggles %b after two loads", load));

        // writes and loads every cycle, in random order, while the lanes copy
        seed = 17;
        for (int lane = 0; lane < 4; lane++)
            start_toggles[lane] = toggles[lane];
        for (int cycle = 0; cycle < 4000; cycle++) begin
            int choice;
            @(negedge clk_ref);
            choice = $urandom(seed) % 10;
            seed = seed + 1;
            if (choice < 4)
                write_now(4'(4 + choice), 16'($urandom(seed)));
            else if (choice < 8)
                write_now(4'(8 + choice - 4), 16'($urandom(seed)));
            else
                write_now(4'h3, 16'($urandom(seed)) & 16'h000f);
            seed = seed + 1;
        end
        @(negedge clk_ref);
        reg_write = 1'b0;
        write(4'h3, 16'h000f);
        repeat (12) @(posedge clk_ref);
        #150;
        check(torn == 0, $sformatf("%0d lane copies saw a word move", torn));
        check(early == 0, $sformatf("%0d word changes too near a toggle", early));
        check(freq == register_freq && phase == register_phase, "lanes not on the last words");
        check(fast_freq == register_freq && fast_phase == register_phase, "fast lane copies not the last words");
        check(slow_freq == register_freq && slow_phase == register_phase, "slow lane copies not the last words");
        for (int lane = 0; lane < 4; lane++) begin
            check(toggles[lane] - start_toggles[lane] > 100, $sformatf("lane %0d: only %0d loads", lane, toggles[lane] - start_toggles[lane]));
            $display("lane %0d: %0d loads", lane, toggles[lane] - start_toggles[lane]);
        end
        check_reads("after random writes");

        // reserved addresses change nothing
        for (int address = 12; address < 16; address++)
            write(4'(address), 16'hffff);
        check_reads("after reserved writes");
        check(freq == register_freq && phase == register_phase, "reserved write moved a lane word");
        read(4'h1, value);
        check(value == 16'h0080, $sformatf("CONTROL reads %h", value));

        finish("registers_test");
    end
endmodule
