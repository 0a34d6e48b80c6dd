// pll_ctrl on the behavioural ring, with register access and checks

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

int checks = 0;
int failures = 0;

pll_ctrl dut (.*);

ring_source ring (.band(band), .hold(hold), .pd(pd), .en(en), .div2(div2), .fb(fb));

always #20 clk_ref = ~clk_ref;

// a test that hangs fails
initial begin
    #5ms;
    $fatal(1, "timed out at %0d ns", $time);
end

task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
        failures++;
        $display("FAIL at %0d ns: %s", $time, what);
    end
endtask

task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_write = 1'b1;
    reg_address = address;
    reg_data = data;
    @(negedge clk_ref);
    reg_write = 1'b0;
endtask

task automatic read(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_address = address;
    #1;
    data = reg_read;
endtask

task automatic restart();
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
endtask

task automatic finish(input string name);
    $display("%s: %0d checks, %0d failures", name, checks, failures);
    if (failures != 0)
        $fatal(1, "%s failed", name);
    $finish;
endtask
