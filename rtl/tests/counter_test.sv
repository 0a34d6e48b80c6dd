`timescale 1ns / 1ps

module counter_test;
    localparam int COUNT_BITS = 9;
    localparam int FULL = 2 ** COUNT_BITS - 1;
    int  targets [$] = {41, 42, 43, 44, 45, 63, 64, 65, 126, 127, 128, 129, 130, 131, 255, 256, 257,
                        258, 382, 383, 509, 510, 511, 512, 513, 514, 600, 700};

    logic                  clk_ref = 1'b0;
    logic                  rst_n = 1'b0;
    logic                  div2 = 1'b0;
    logic                  start = 1'b0;
    logic                  busy, done;
    logic [COUNT_BITS-1:0] count;

    real half_period = 2.5;
    bit  running = 1'b1;
    int  edges = 0;
    int  checks = 0;
    int  failures = 0;

    freq_counter #(.COUNT_BITS(COUNT_BITS)) dut (
        .clk_ref(clk_ref),
        .rst_ref_n(rst_n),
        .div2(div2),
        .rst_div2_n(rst_n),
        .start(start),
        .busy(busy),
        .done(done),
        .count(count)
    );

    always #20 clk_ref = ~clk_ref;

    initial forever begin
        #(half_period);
        if (running)
            div2 = ~div2;
    end

    // edges that the synchronised enable lets through, counted as a single saturating counter would
    always @(posedge div2) begin
        if (dut.enable_sync && !dut.enable_last)
            edges = 1;
        else if (dut.enable_sync && edges < FULL)
            edges++;
    end

    initial begin
        #2ms;
        $fatal(1, "timed out at %0d ns", $time);
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0d ns: %s", $time, what);
        end
    endtask

    task automatic measure(input real period, output logic [COUNT_BITS-1:0] result);
        half_period = period / 2.0;
        repeat (4) @(posedge clk_ref);
        @(negedge clk_ref);
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        @(posedge done);
        @(negedge clk_ref);
        result = count;
    endtask

    initial begin
        logic [COUNT_BITS-1:0] result;

        repeat (3) @(posedge clk_ref);
        rst_n = 1'b1;

        // counts on both sides of every prescaler and carry boundary, and past saturation
        foreach (targets[i]) begin
            measure(640.0 / (targets[i] + 0.3), result);
            check(result == edges, $sformatf("%0d edges read as %0d", edges, result));
        end
        check(result == FULL, $sformatf("a fast ring read %0d, not saturated", result));

        // phases and rates that land on every value of the prescaler at the window end
        for (int step = 0; step < 40; step++) begin
            measure(4.9 + 0.0137 * step, result);
            check(result == edges, $sformatf("%0d edges read as %0d", edges, result));
        end

        // a stopped ring reads zero, and the next count is exact again
        running = 1'b0;
        measure(5.0, result);
        check(result == 0, $sformatf("a stopped ring read %0d", result));
        running = 1'b1;
        measure(5.0, result);
        check(result == edges && result > 100, $sformatf("%0d edges read as %0d after a stop", edges, result));

        $display("counter_test: %0d checks, %0d failures", checks, failures);
        if (failures != 0)
            $fatal(1, "counter_test failed");
        $finish;
    end
endmodule
