`timescale 1s / 1fs

// first six edges after reset at FREQ = 1100.010000000000b must fire on taps 0, 12, 8, 4, 1, 13,
// both from the walk alone and from the lane on an ideal 400 MHz ring
module accumulator_test;

  localparam real DELTA = 2.5e-9 / 16.0;
  localparam logic [15:0] FREQ = 16'b1100_010000000000;
  localparam int EXPECTED[6] = '{0, 12, 8, 4, 1, 13};

  logic [15:0] ph;
  longint      tap_index;
  real         tap_time;
  logic        reset_n;
  logic        clock;
  logic [15:0] freq_used;
  logic [3:0]  phase_used;
  int unsigned edges;
  int unsigned misplaced;
  int          lane_taps[$];

  lane dut (
      .ph(ph), .tap_index(tap_index), .tap_time(tap_time), .reset_n(reset_n), .freq(FREQ), .phase(4'd0),
      .load(1'b0), .clock(clock), .freq_used(freq_used), .phase_used(phase_used), .edges(edges),
      .misplaced(misplaced)
  );

  // ideal ring: tap k rises k delta after tap 0, tap k + 8 is its complement
  initial begin
    ph = 16'h01fe;
    tap_index = 0;
    tap_time = 0.0;
    forever begin
      #(DELTA);
      tap_index = tap_index + 1;
      ph[4'(tap_index)] = 1'b1;
      ph[4'(tap_index + 8)] = 1'b0;
      tap_time = $realtime;
    end
  end

  always @(clock) if (reset_n) lane_taps.push_back(int'(tap_index % 16));

  initial begin
    automatic lane_steps::step_t walk = '{fraction: 0, applied: 0, taps: 0};
    automatic longint position = 0;
    automatic string sequence_text = "";
    automatic string lane_text = "";

    // slow corner's lane delays, well inside the 7 delta window
    model_params::lane_select_delay = 0.6e-9;
    model_params::lane_interlock_delay = 0.7e-9;
    model_params::lane_delays_given = 1'b1;

    for (int k = 0; k < 6; k++) begin
      sequence_text = {sequence_text, $sformatf(" %0d", position % 16)};
      assert (position % 16 == longint'(EXPECTED[k]))
        else $fatal(1, "walk edge %0d on tap %0d, not %0d", k, position % 16, EXPECTED[k]);
      walk = lane_steps::step(walk, FREQ, 4'd0);
      position = position + longint'(walk.taps);
    end

    reset_n = 1'b0;
    #(10e-9);
    reset_n = 1'b1;
    wait (lane_taps.size() >= 6);
    for (int k = 0; k < 6; k++) begin
      lane_text = {lane_text, $sformatf(" %0d", lane_taps[k])};
      assert (lane_taps[k] == EXPECTED[k])
        else $fatal(1, "lane edge %0d on tap %0d, not %0d", k, lane_taps[k], EXPECTED[k]);
    end
    assert (misplaced == 0 && edges >= 6) else $fatal(1, "%0d misplaced lane edges", misplaced);
    assert (freq_used == FREQ && phase_used == 4'd0) else $fatal(1, "the lane did not copy its words in reset");
    $display("sequence_ticks =%s", sequence_text);
    $display("lane_ticks =%s", lane_text);
    $finish;
  end

endmodule
