`timescale 1ns / 1ps

module lock_test;
    `include "harness.svh"

    localparam real HZ_PER_COUNT = 400.0e6 / 128.0;

    int  windows;
    bit  locked_seen;

    int  starts;

    always @(negedge dut.frequency.enable) windows++;
    always @(posedge dut.frequency.enable) starts++;
    always @(posedge locked) locked_seen = 1'b1;

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk_ref);
        #1;
    endtask

    // first edge of signal within the given cycles, or -1
    task automatic cycles_until_locked(input bit level, input int limit, output int cycles);
        cycles = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk_ref);
            #1;
            if (locked == level) begin
                cycles = i + 1;
                break;
            end
        end
    endtask

    initial begin
        logic [15:0] value;
        logic [3:0]  first_band;
        int          cycles;
        real         lock_time;
        time         release_time, hold_low_time;

        // lock from reset release: pd, then en after the bias, then hold after the search
        ring.scale = 1.03;
        restart();
        release_time = $time;
        fork
            begin
                time pd_low, en_high, search_end;
                int  edges_before_en;
                wait (!pd);
                pd_low = $time;
                edges_before_en = ring.edges;
                wait (en);
                en_high = $time;
                check(en_high - pd_low == dut.BIAS_CYCLES * 40, $sformatf("en rose %0d ns after pd fell", en_high - pd_low));
                check(ring.edges == edges_before_en, "ring ran before en");
                check(hold, "hold low during the bias");
                wait (dut.search_done);
                search_end = $time;
                wait (!hold);
                check($time - en_high >= dut.HOLD_CYCLES * 40, $sformatf("hold fell %0d ns after en rose", $time - en_high));
                check($time > search_end, "hold fell before the search ended");
            end
        join
        hold_low_time = $time;
        windows = 0;
        wait (locked);
        lock_time = ($time - release_time) / 1000.0;
        $display("lock_time_us = %0.2f", lock_time);
        check(lock_time <= 15.0, $sformatf("lock after %0.2f us, 15 us allowed", lock_time));
        check(windows == 2, $sformatf("locked after %0d windows, 2 due", windows));
        check(($time - hold_low_time) <= 45 * 40, "lock declared late after hold fell");
        first_band = band;

        // windows at exactly 400 MHz read 128
        wait_cycles(25);
        read(4'h2, value);
        check(value == 16'd128, $sformatf("COUNT reads %0d in lock, 128 due", value));
        read(4'h0, value);
        check(value[0] && !value[1] && !value[2] && value[7:4] == band, $sformatf("STATUS reads %h in lock", value));

        // two counts off holds lock
        ring.target = 129.5 * HZ_PER_COUNT;
        windows = 0;
        wait (windows == 20);
        check(locked && !lol, "lock lost on windows two counts off");

        // windows reading 130 and 131 lose it on the first 131
        ring.target = 130.6 * HZ_PER_COUNT;
        windows = 0;
        wait (!locked || windows == 30);
        check(!locked, "lock kept on windows reading 131");
        ring.target = 400.0e6;
        cycles_until_locked(1'b1, 400, cycles);
        check(cycles > 0, "no relock after windows reading 131");
        write(4'h0, 16'h0002);

        // three counts off loses it in one window
        ring.target = 131.5 * HZ_PER_COUNT;
        windows = 0;
        wait (!locked);
        wait_cycles(3);
        check(windows <= 2, $sformatf("lock lost after %0d windows three counts off", windows));
        check(lol, "no lol after a window three counts off");
        check(hold, "no recalibration after the loss of lock");

        // recalibration and relock, lol stays
        ring.target = 400.0e6;
        cycles_until_locked(1'b1, 400, cycles);
        check(cycles > 0, "no relock after the loss of lock");
        check(lol, "lol cleared without a write");
        write(4'h0, 16'hfffd);
        check(lol, "lol cleared by a write of 0 to its bit");
        write(4'h0, 16'h0002);
        wait_cycles(1);
        check(!lol, "lol not cleared by a write of 1");
        check(locked, "lock lost by clearing lol");

        // a frequency step beyond the fine range, recovered on another band
        ring.disturbance = 1.3;
        windows = 0;
        wait (!locked);
        wait_cycles(3);
        check(lol && windows <= 2, "no lol after a step beyond the fine range");
        cycles_until_locked(1'b1, 400, cycles);
        check(cycles > 0, "no relock after a step beyond the fine range");
        check(band != first_band, $sformatf("band %0d kept after a 30%% step", band));
        check(lol && !cal_fail, "lol cleared or cal_fail raised by the recovery");
        write(4'h0, 16'h0002);
        wait_cycles(1);
        check(!lol, "lol not cleared after the recovery");
        ring.disturbance = 1.0;
        cycles_until_locked(1'b1, 800, cycles);
        check(locked, "no relock after the step back");
        write(4'h0, 16'h0002);

        // windows two counts off from the start never lock
        ring.target = 130.5 * HZ_PER_COUNT;
        restart();
        wait (!hold);
        locked_seen = 1'b0;
        windows = 0;
        wait (windows == 20);
        check(!locked_seen, "locked on windows two counts off");
        ring.target = 400.0e6;
        cycles_until_locked(1'b1, 100, cycles);
        check(cycles > 0, "no lock once the windows read 128");

        // recalibration through CONTROL, lol untouched
        write(4'h1, 16'h0002);
        wait_cycles(3);
        check(hold && !locked, "CONTROL recalibrate ignored in lock");
        cycles_until_locked(1'b1, 400, cycles);
        check(cycles > 0 && !lol, "no clean relock after CONTROL recalibrate");

        // manual band: no search, hold for HOLD_CYCLES on the given band
        write(4'h1, 16'h0051);
        read(4'h1, value);
        check(value == 16'h0051, $sformatf("CONTROL reads %h", value));
        write(4'h1, 16'h0053);
        wait (hold);
        starts = 0;
        wait (!hold);
        check(band == 4'h5 && starts == 0, $sformatf("manual band: band %0d, %0d counts", band, starts));
        cycles_until_locked(1'b1, 100, cycles);
        check(cycles > 0, "no lock on the manual band");
        write(4'h1, 16'h0002);
        wait (hold);
        starts = 0;
        wait (!hold);
        check(starts == 5, $sformatf("%0d counts after manual was cleared, 5 due", starts));

        // the ring stopping in lock: lol, then cal_fail from the dead ring
        wait (locked);
        ring.dead = 1'b1;
        wait (cal_fail);
        check(lol && !locked, "dead ring in lock: lol not raised");
        read(4'h0, value);
        check(value[3], "dead ring in lock: ring_dead not set");

        finish("lock_test");
    end
endmodule
