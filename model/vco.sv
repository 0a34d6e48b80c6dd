`timescale 1s / 1fs

// ring oscillator: its phase (in cycles) integrates the tuning f(band, u, temperature),
//   phase(t) = phase(t0) + f0 (t - t0) + kvco (area(t) - area(t0) - u0 (t - t0))
// with u the control that the ring sees (vctrl through the tuning path's lag), f linearised about u0
// at the anchor t0 and area the filter's exact integral of u.
// The next edge is solved from that trajectory, and solved again whenever the filter, band,
// temperature or enables change. Tap k rises at phase k/16 of each cycle and tap k + 8 is its
// complement. With taps off no tap is driven and only the rises of ph0 are counted, which is all
// the divider needs.
module vco (
    input  logic                        en,
    input  logic                        bias_on,
    input  logic [3:0]                  band,
    input  real                         temperature,
    input  real                         speed,          // factor on the tuning, 1 but for a disturbance
    input  logic                        taps_on,
    input  filter_solution::segment_t   filter,
    input  int unsigned                 segments,
    output logic [15:0]                 ph,
    output longint                      tap_index,      // unwrapped index of the latest tap edge
    output real                         tap_time,       // time of the latest tap edge
    output int unsigned                 cycles          // rises of ph0
);
  import model_params::*;

  // phase at which a stopped ring restarts: ph0 has just fallen
  localparam real STOPPED_PHASE = 0.5;

  // wake-ups land on the 1 fs grid, so an edge within 2 fs counts as reached
  localparam real TIME_RESOLUTION = 2e-15;

  // the next edge waits on one of a few timers: a timer already running that ends no later than the
  // edge is kept as an early wake-up, and only an edge earlier than every running timer takes a
  // free one, so a stale timer is disarmed rather than cancelled. An armed timer services the ring
  // itself when it ends.
  localparam int TIMERS = 8;

  real         phase;          // cycles, at the anchor
  real         anchor;         // s
  real         anchor_vctrl;
  real         anchor_area;
  real         frequency;      // Hz, at the anchor
  real         gain;           // Hz/V, at the anchor
  longint      target;         // next tap edge, in sixteenths of a cycle
  logic        running;
  logic        taps_were_on;
  int unsigned alignments;
  real         alarm_time[TIMERS];
  logic        armed[TIMERS];
  logic        busy[TIMERS];
  int unsigned starts[TIMERS];
  logic        pending[TIMERS];  // started while its process was busy servicing

  for (genvar k = 0; k < TIMERS; k++) begin : timers
    initial begin
      busy[k] = 1'b0;
      armed[k] = 1'b0;
      starts[k] = 0;
      pending[k] = 1'b0;
      forever begin
        if (!pending[k]) @(starts[k]);
        pending[k] = 1'b0;
        #(alarm_time[k] - $realtime);
        busy[k] = 1'b0;
        if (armed[k]) begin
          armed[k] = 1'b0;
          service();
        end
      end
    end
  end

  task automatic set_alarm(real at);
    int chosen = -1;
    for (int k = 0; k < TIMERS; k++) begin
      armed[k] = 1'b0;
      if (busy[k] && alarm_time[k] <= at && (chosen < 0 || alarm_time[k] < alarm_time[chosen])) chosen = k;
    end
    if (chosen >= 0) begin
      armed[chosen] = 1'b1;
    end else begin
      for (int k = 0; k < TIMERS; k++) if (!busy[k] && chosen < 0) chosen = k;
      assert (chosen >= 0) else $fatal(1, "no ring timer free at %g s", $realtime);
      alarm_time[chosen] = at;
      armed[chosen] = 1'b1;
      busy[chosen] = 1'b1;
      pending[chosen] = 1'b1;
      starts[chosen] = starts[chosen] + 1;
    end
  endtask

  task automatic clear_alarms();
    for (int k = 0; k < TIMERS; k++) armed[k] = 1'b0;
  endtask

  function automatic real phase_from(real t, real area);
    return phase + frequency * (t - anchor) + gain * (area - anchor_area - anchor_vctrl * (t - anchor));
  endfunction

  function automatic longint edge_step();
    return taps_on ? 64'sd1 : 64'sd16;
  endfunction

  // levels of every tap at a phase
  function automatic logic [15:0] levels(real at);
    logic [15:0] result;
    for (int k = 0; k < 16; k++) begin
      real position = at - real'(k) / 16.0;
      result[k] = (position - $floor(position)) < 0.5;
    end
    return result;
  endfunction

  // carry the phase to now on the old anchor, then linearise the tuning again here
  task automatic move_anchor();
    real now = $realtime;
    real v, area;
    filter_solution::control(filter, now, v, area);
    if (running) phase = phase_from(now, area);
    anchor = now;
    anchor_vctrl = v;
    anchor_area = area;
    running = en && bias_on;
    if (running) begin
      tuning(int'(band), anchor_vctrl, temperature, frequency, gain);
      frequency = frequency * speed;
      gain = gain * speed;
    end else begin
      frequency = 0.0;
      gain = 0.0;
      phase = STOPPED_PHASE;
    end
  endtask

  // time at which the phase reaches the goal, by Newton's method on the trajectory from the anchor
  function automatic real time_of(real goal);
    real t = anchor + (goal - phase) / frequency;
    for (int iteration = 0; iteration < 4; iteration++) begin
      real v, area, slope, correction;
      filter_solution::control(filter, t, v, area);
      slope = frequency + gain * (v - anchor_vctrl);
      if (slope <= 0.0) break;
      correction = (phase_from(t, area) - goal) / slope;
      t = t - correction;
      if (correction < 1e-16 && correction > -1e-16) break;
    end
    return t < $realtime ? $realtime : t;
  endfunction

  // next tap edge strictly after the phase
  function automatic longint next_target();
    longint step = edge_step();
    longint index = longint'($floor(phase * 16.0 + 1e-6)) + 1;
    return ((index + step - 1) / step) * step;
  endfunction

  // move a running ring in its cycle so that ph0 rises at first_rise, on the trajectory that the
  // filter follows now
  task automatic align(real first_rise);
    real advance;
    move_anchor();
    advance = phase_from(first_rise, filter_solution::lagged_area(filter, first_rise)) - phase;
    assert (running && advance > 0.0) else $fatal(1, "can't align a stopped ring");
    phase = $ceil(advance) - advance;
    target = 64'sd16;
    alignments = alignments + 1;
  endtask

  // emit the edge that is due, then plan the next one
  task automatic service();
    automatic logic was_running = running;
    move_anchor();
    if (!running) begin
      ph = levels(STOPPED_PHASE);
      target = next_target();
    end else if (!was_running || taps_on != taps_were_on) begin
      if (taps_on) ph = levels(phase);
      target = next_target();
    end else if (time_of(real'(target) / 16.0) - $realtime < TIME_RESOLUTION) begin
      assert (phase * 16.0 < real'(target + edge_step()) - 0.01)
        else $fatal(1, "the ring passed two edges at once at %g s", $realtime);
      if (taps_on) begin
        ph[4'(target)] = 1'b1;
        ph[4'(target + 8)] = 1'b0;
      end
      if (target % 16 == 0) cycles = cycles + 1;
      tap_index = target;
      tap_time = $realtime;
      target = target + edge_step();
    end
    taps_were_on = taps_on;

    if (running && frequency > 0.0) set_alarm(time_of(real'(target) / 16.0));
    else clear_alarms();
  endtask

  initial begin
    alignments = 0;
    cycles = 0;
    ph = levels(STOPPED_PHASE);
    tap_index = 0;
    tap_time = 0.0;
    running = 1'b0;
    taps_were_on = 1'b0;
    phase = STOPPED_PHASE;
    wait (segments != 0);
    move_anchor();
    target = next_target();
    forever begin
      service();
      @(segments, band, temperature, speed, en, bias_on, taps_on, alignments);
    end
  end

`ifndef __ICARUS__
  // en rises only with the bias up
  assert property (@(posedge en) bias_on) else $fatal(1, "en raised while the bias is down");
`endif

endmodule
