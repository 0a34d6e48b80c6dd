`timescale 1s / 1fs

// flying-adder lane: path A fires the even edges of one sequence and path B the odd ones, each
// through its own 16:1 mux, gate and toggle flop; the lane clock is the xor of the two flops
module lane (
    input  logic [15:0] ph,
    input  longint      tap_index,      // the ring's unwrapped index of its latest tap edge
    input  real         tap_time,       // and its time
    input  logic        reset_n,
    input  logic [15:0] freq,
    input  logic [3:0]  phase,
    input  logic        load,
    output logic        clock,
    output logic [15:0] freq_used,
    output logic [3:0]  phase_used,
    output int unsigned edges,
    output int unsigned misplaced       // edges off the tap edge that the sequence puts them on
);
  import model_params::*;

  localparam int A = 0;
  localparam int B = 1;

  longint     position[2];      // unwrapped tap of each path's next edge
  longint     latest;           // position of the latest edge of the sequence worked out
  longint     origin;           // ring tap index of position 0
  logic [3:0] select[2];        // mux select as settled
  logic       enable[2];        // the other path's edge, through the interlock delay
  logic       open[2];          // gate
  logic       toggle[2];
  logic       mux[2];
  logic       sync_first;
  logic       sync_second;
  logic       sync_seen;
  lane_steps::step_t walk;      // accumulator of the sequence

  assign mux[A] = ph[select[A]];
  assign mux[B] = ph[select[B]];
  assign clock = toggle[A] ^ toggle[B];

  function automatic longint next_position();
    walk = lane_steps::step(walk, freq_used, phase_used);
    assert (!reset_n || (walk.taps >= lane_steps::INTERVAL_MIN && walk.taps <= lane_steps::INTERVAL_MAX))
      else $fatal(1, "lane interval of %0d taps at FREQ %h", walk.taps, freq_used);
    return latest + longint'(walk.taps);
  endfunction

  // in reset the lane copies its words directly, and path A waits for its first tap
  always @(reset_n, freq, phase, load)
    if (!reset_n) begin
      freq_used = freq;
      phase_used = phase;
      walk.fraction = 0;
      walk.applied = int'(phase);
      walk.taps = 0;
      latest = longint'(phase);
      position[A] = latest;
      latest = next_position();
      position[B] = latest;
      select[A] = position[A][3:0];
      select[B] = position[B][3:0];
      enable[A] = 1'b1;
      enable[B] = 1'b0;
      open[A] = 1'b0;
      open[B] = 1'b0;
      toggle[A] = 1'b0;
      toggle[B] = 1'b0;
      sync_first = load;
      sync_second = load;
      sync_seen = load;
      edges = 0;
      misplaced = 0;
    end

  // a gate reopens once enabled, through a latch transparent only while its mux output is low
  always @(enable[A], mux[A])
    if (reset_n && enable[A] && !mux[A]) begin
      open[A] = 1'b1;
      enable[A] = 1'b0;
    end

  always @(enable[B], mux[B])
    if (reset_n && enable[B] && !mux[B]) begin
      open[B] = 1'b1;
      enable[B] = 1'b0;
    end

  // an edge closes its own gate, toggles its flop, works out the path's next tap and enables the
  // other path; the select settles and the other gate opens only after their delays
  task automatic fire(int path);
    real select_delay, interlock_delay;
    toggle[path] = !toggle[path];
    open[path] = 1'b0;

    // placement against the walk, ring cycles included
    if (edges == 0) origin = tap_index - position[path];
    if (tap_time != $realtime || tap_index != origin + position[path]) misplaced = misplaced + 1;
    edges = edges + 1;

    // load toggle through two flops on path A's gated clock
    if (path == A) begin
      sync_second = sync_first;
      sync_first = load;
      if (sync_second != sync_seen) begin
        sync_seen = sync_second;
        freq_used = freq;
        phase_used = phase;
      end
    end

    latest = next_position();
    position[path] = latest;
    lane_delays(select_delay, interlock_delay);
    select[path] <= #(select_delay) latest[3:0];
    enable[1 - path] <= #(interlock_delay) 1'b1;
  endtask

  always @(posedge mux[A]) if (reset_n && open[A]) fire(A);
  always @(posedge mux[B]) if (reset_n && open[B]) fire(B);

endmodule
