`timescale 1ns / 1ps

module search_test;
    `include "harness.svh"

    localparam real TARGET_HZ = 400.0e6;
    localparam real HZ_PER_COUNT = TARGET_HZ / 128.0;

    int  band_changes_in_search;
    int  window_starts;
    int  window_cycles;
    int  wait_cycles;
    int  bad_windows;
    int  bad_waits;
    bit  band_moved;
    bit  verbose = 1'b1;
    bit  locked_seen;
    time release_time;

    // window length and the wait from a band change to the count, on every window
    initial begin
        int since_band;
        since_band = 0;
        forever begin
            @(posedge clk_ref);
            if (!rst_n) begin
                window_cycles = 0;
            end else if (dut.frequency.enable) begin
                window_cycles++;
            end else if (window_cycles != 0) begin
                if (window_cycles != 16)
                    bad_windows++;
                window_cycles = 0;
            end
        end
    end

    always @(band) if (hold && en) band_changes_in_search++;

    always @(posedge dut.frequency.enable) begin
        window_starts++;
        if (hold && en && (wait_cycles < 8 || (band_moved && wait_cycles != 8)))
            bad_waits++;
        band_moved = 1'b0;
    end

    // cycles since the band moved or en rose, the ring's settling time before a count

    initial begin
        logic [3:0] last_band;
        logic       last_en;
        forever begin
            @(posedge clk_ref);
            if (band != last_band) begin
                wait_cycles = 1;
                band_moved = 1'b1;
            end else if (en && !last_en) begin
                wait_cycles = 1;
                band_moved = 1'b0;
            end else begin
                wait_cycles++;
            end
            last_band = band;
            last_en = en;
        end
    end

    always @(posedge locked) locked_seen = 1'b1;

    function automatic real count_of(input int b, input real scale);
        return ring.band_frequency[b] * scale / HZ_PER_COUNT;
    endfunction

    // expected result from the ring's own table; each count reads within one of its real value,
    // so a band up to two counts further than the nearest is accepted
    task automatic run_case(input string name, input real scale, input int expect_fail);
        int   best;
        real  best_distance, distance;
        logic [15:0] status;
        bit   band_ok;

        ring.scale = scale;
        ring.dead = 1'b0;
        window_starts = 0;
        bad_windows = 0;
        bad_waits = 0;
        locked_seen = 1'b0;
        restart();
        release_time = $time;
        wait (dut.search_done);
        @(posedge clk_ref);
        band_changes_in_search = 0;

        best = 0;
        best_distance = 1.0e9;
        for (int b = 0; b < 16; b++) begin
            distance = count_of(b, scale) - 128.0;
            if (distance < 0.0)
                distance = -distance;
            if (distance < best_distance) begin
                best_distance = distance;
                best = b;
            end
        end

        distance = count_of(band, scale) - 128.0;
        if (distance < 0.0)
            distance = -distance;
        band_ok = distance <= best_distance + 2.0;
        check(band_ok, $sformatf("%s: band %0d kept, nearest is %0d", name, band, best));
        check(window_starts == 5, $sformatf("%s: %0d counts in the search, 5 due", name, window_starts));
        check(bad_windows == 0, $sformatf("%s: %0d windows not 16 cycles long", name, bad_windows));
        check(bad_waits == 0, $sformatf("%s: %0d counts not 8 cycles after the band moved", name, bad_waits));

        repeat (2) @(posedge clk_ref);
        // -1: due from the table, either way within one count of END_TOLERANCE
        if (expect_fail < 0) begin
            distance = count_of(best, scale) - 128.0;
            if ((best == 0 && distance > 4.0 && distance < 6.0) ||
                (best == 15 && distance < -4.0 && distance > -6.0))
                expect_fail = cal_fail;
            else
                expect_fail = (best == 0 && distance > 5.0) || (best == 15 && distance < -5.0);
        end
        check(cal_fail == expect_fail[0], $sformatf("%s: cal_fail %0b, %0d due", name, cal_fail, expect_fail));
        read(4'h0, status);
        check(status[2] == expect_fail[0] && status[7:4] == band && status[3] == 1'b0,
              $sformatf("%s: STATUS reads %h", name, status));

        // the band stays, the loop closes, and a failed search never locks
        repeat (400) @(posedge clk_ref);
        check(expect_fail == 0 || !locked_seen, $sformatf("%s: locked after cal_fail", name));
        check(expect_fail != 0 || locked, $sformatf("%s: no lock after a good search", name));
        check(!hold, $sformatf("%s: hold still high", name));
        check(band_changes_in_search == 0, $sformatf("%s: band moved after the search", name));
        if (verbose)
            $display("%s: band %0d, count %0.1f, cal_fail %0b", name, band, count_of(band, scale), cal_fail);
    endtask

    initial begin
        logic [15:0] status;
        time start;

        // middle of the range, both sides of a band edge
        run_case("middle_slow_side", 1.03, 1'b0);
        run_case("middle_fast_side", 0.97, 1'b0);
        run_case("low_bands", 1.45, 1'b0);
        run_case("high_bands", 0.79, 1'b0);

        // end bands within and beyond END_TOLERANCE (5 counts)
        run_case("band0_on_target", 402.0e6 / 250.0e6, 1'b0);
        run_case("band0_fast", 420.0e6 / 250.0e6, 1'b1);
        run_case("ring_20pct_fast", 1.2 * 400.0e6 / 250.0e6, 1'b1);
        run_case("ring_too_fast", 2.0, 1'b1);
        run_case("band15_on_target", 396.0e6 / 550.0e6, 1'b0);
        run_case("band15_slow", 380.0e6 / 550.0e6, 1'b1);
        run_case("ring_too_slow", 0.5, 1'b1);
        check(band == 4'hf, "ring_too_slow: band 15 not kept");

        // every band in turn nearest to the target, and past both ends
        verbose = 1'b0;
        for (int step = 0; step <= 60; step++)
            run_case($sformatf("sweep_%0d", step), 0.6 + 0.018 * step, -1);

        // dead ring: a zero count ends the search within its first count
        ring.scale = 1.0;
        ring.dead = 1'b1;
        locked_seen = 1'b0;
        restart();
        start = $time;
        fork
            wait (cal_fail);
            #20000;
        join_any
        disable fork;
        check(cal_fail, "dead ring: no cal_fail");
        check($time - start <= (dut.BIAS_CYCLES + 55) * 40, $sformatf("dead ring: cal_fail after %0t ns", $time - start));
        read(4'h0, status);
        check(status[3] && status[2], $sformatf("dead ring: STATUS reads %h", status));
        repeat (200) @(posedge clk_ref);
        check(!locked_seen, "dead ring: locked");

        // the ring starting again after cal_fail, recalibrated through CONTROL
        ring.dead = 1'b0;
        ring.scale = 1.03;
        write(4'h1, 16'h0002);
        repeat (400) @(posedge clk_ref);
        check(locked && !cal_fail, "dead ring revived: no lock after recalibration");

        finish("search_test");
    end
endmodule
