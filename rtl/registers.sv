`timescale 1ns / 1ps

module registers #(
    parameter int COUNT_BITS = 9,
    parameter logic [15:0] FREQ_RESET = 16'hc000,
    parameter logic [3:0] PHASE_RESET = 4'h0
) (
    input  logic                  clk_ref,
    input  logic                  rst_ref_n,
    input  logic                  reg_write,
    input  logic [3:0]            reg_address,
    input  logic [15:0]           reg_data,
    output logic [15:0]           reg_read,
    input  logic                  locked,
    input  logic                  lol,
    input  logic                  cal_fail,
    input  logic                  dead,
    input  logic [3:0]            band,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  lol_clear,
    output logic                  recalibrate,
    output logic                  manual,
    output logic [3:0]            manual_band,
    output logic [3:0][15:0]      freq,
    output logic [3:0][3:0]       phase,
    output logic [3:0]            load
);
    localparam logic [3:0] STATUS = 4'h0;
    localparam logic [3:0] CONTROL = 4'h1;
    localparam logic [3:0] COUNT = 4'h2;
    localparam logic [3:0] LOAD = 4'h3;

    logic [3:0][15:0] freq_word;
    logic [3:0][3:0]  phase_word;
    logic [3:0]       load_request;
    logic [3:0]       toggle_due;
    logic [3:0][1:0]  settle;
    logic [3:0]       lane_busy;
    logic [1:0]       lane_read;

    // writes
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            lol_clear <= 1'b0;
            recalibrate <= 1'b0;
            manual <= 1'b0;
            manual_band <= 4'b1000;
            freq_word <= {4{FREQ_RESET}};
            phase_word <= {4{PHASE_RESET}};
        end else begin
            lol_clear <= reg_write && reg_address == STATUS && reg_data[1];
            recalibrate <= reg_write && reg_address == CONTROL && reg_data[1];

            if (reg_write) begin
                if (reg_address == CONTROL) begin
                    manual <= reg_data[0];
                    manual_band <= reg_data[7:4];
                end
                if (reg_address[3:2] == 2'b01)
                    freq_word[reg_address[1:0]] <= reg_data;
                if (reg_address[3:2] == 2'b10)
                    phase_word[reg_address[1:0]] <= reg_data[3:0];
            end
        end
    end

    // lane words: they change one cycle before the toggle and then stay for three cycles,
    // so a lane that copies within three of its periods never sees a word move
    for (genvar lane = 0; lane < 4; lane++) begin : lanes
        assign lane_busy[lane] = load_request[lane] || toggle_due[lane] || settle[lane] != 2'd0;

        always_ff @(posedge clk_ref or negedge rst_ref_n) begin
            if (!rst_ref_n) begin
                freq[lane] <= FREQ_RESET;
                phase[lane] <= PHASE_RESET;
                load[lane] <= 1'b0;
                load_request[lane] <= 1'b0;
                toggle_due[lane] <= 1'b0;
                settle[lane] <= 2'd0;
            end else begin
                toggle_due[lane] <= 1'b0;
                if (settle[lane] != 2'd0)
                    settle[lane] <= settle[lane] - 1'b1;

                if (toggle_due[lane])
                    load[lane] <= ~load[lane];

                if (reg_write && reg_address == LOAD && reg_data[lane]) begin
                    load_request[lane] <= 1'b1;
                end else if (load_request[lane] && settle[lane] == 2'd0) begin
                    freq[lane] <= freq_word[lane];
                    phase[lane] <= phase_word[lane];
                    load_request[lane] <= 1'b0;
                    toggle_due[lane] <= 1'b1;
                    settle[lane] <= 2'd3;
                end
            end
        end
    end

    // reads
    assign lane_read = reg_address[1:0];

    always_comb begin
        reg_read = '0;
        case (reg_address)
            STATUS: reg_read = {8'd0, band, dead, cal_fail, lol, locked};
            CONTROL: reg_read = {8'd0, manual_band, 3'd0, manual};
            COUNT: reg_read = 16'(count);
            LOAD: reg_read = {8'd0, lane_busy, load};
            4'h4, 4'h5, 4'h6, 4'h7: reg_read = freq_word[lane_read];
            4'h8, 4'h9, 4'ha, 4'hb: reg_read = {12'd0, phase_word[lane_read]};
            default: reg_read = '0;
        endcase
    end
endmodule
