`timescale 1s / 1fs

// the loop closed around pll_ctrl, and the cases that run it
module pll_model;
  localparam real REFERENCE_PERIOD = 40e-9;
  localparam real RESET_TIME = 100e-9;
  localparam real LOCK_TIMEOUT = 60e-6;
  localparam real TEMPERATURE_STEP = 1e-6;    // the ramps move the temperature this often

  // reference and register port
  logic             clk_ref;
  logic             reference_on;
  real              reference_start;
  logic             rst_n;
  logic             reg_write;
  logic [3:0]       reg_address;
  logic [15:0]      reg_data;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0]      reg_read;     // the cases read a few status bits only
  /* verilator lint_on UNUSEDSIGNAL */

  // pll_ctrl, or the case where it forces the loop
  logic [3:0]       ctrl_band;
  logic             ctrl_hold;
  logic             ctrl_pd;
  logic             ctrl_en;
  logic             forced;
  logic [3:0]       forced_band;
  logic             forced_en;
  logic             divider_run;
  logic [3:0]       band;
  logic             hold;
  logic             pd;
  logic             en;
  logic             locked;
  logic             lol;
  logic             cal_fail;
  logic [3:0][15:0] freq;
  logic [3:0][3:0]  phase;
  logic [3:0]       load;

  // loop
  logic                         bias_on;
  real                          vmid_bias;
  logic                         up;
  logic                         dn;
  real                          pump_current;
  filter_solution::segment_t    segment;
  int unsigned                  segments;
  real                          temperature;
  real                          speed;
  logic                         taps_on;
  logic [15:0]                  ph;
  longint                       tap_index;
  real                          tap_time;
  int unsigned                  ring_cycles;
  logic                         div2;
  logic                         fb;

  // lanes
  logic                         lanes_reset_n;
  logic                         words_forced;
  logic [15:0]                  forced_freq;
  logic [3:0]                   forced_phase;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0]                   lane_clock;     // lane 0 alone is traced
  /* verilator lint_on UNUSEDSIGNAL */
  logic [3:0][15:0]             freq_used;
  logic [3:0][3:0]              phase_used;
  int unsigned                  lane_edges[4];
  int unsigned                  lane_misplaced[4];

  assign band = forced ? forced_band : ctrl_band;
  assign hold = forced ? 1'b0 : ctrl_hold;
  assign pd = forced ? 1'b0 : ctrl_pd;
  assign en = forced ? forced_en : ctrl_en;

  bias bias_block (.pd(pd), .on(bias_on), .vmid(vmid_bias));

  pfd detector (.reference(clk_ref), .feedback(fb), .up(up), .dn(dn));

  charge_pump pump (.up(up), .dn(dn), .hold(hold), .bias_on(bias_on), .filter(segment), .current(pump_current));

  loop_filter filter (.current(pump_current), .hold(hold), .vmid(vmid_bias), .segment(segment), .segments(segments));

  vco ring (
      .en(en), .bias_on(bias_on), .band(band), .temperature(temperature), .speed(speed), .taps_on(taps_on),
      .filter(segment), .segments(segments), .ph(ph), .tap_index(tap_index), .tap_time(tap_time),
      .cycles(ring_cycles)
  );

  divider divide (.cycles(ring_cycles), .reset_n(forced ? divider_run : rst_n), .div2(div2), .fb(fb));

  pll_ctrl control (
      .clk_ref(clk_ref), .rst_n(rst_n), .div2(div2), .fb(fb),
      .reg_write(reg_write), .reg_address(reg_address), .reg_data(reg_data), .reg_read(reg_read),
      .band(ctrl_band), .hold(ctrl_hold), .pd(ctrl_pd), .en(ctrl_en),
      .locked(locked), .lol(lol), .cal_fail(cal_fail), .freq(freq), .phase(phase), .load(load)
  );

  for (genvar k = 0; k < 4; k++) begin : lanes
    lane synthesizer (
        .ph(ph), .tap_index(tap_index), .tap_time(tap_time), .reset_n(lanes_reset_n),
        .freq(words_forced ? forced_freq : freq[k]), .phase(words_forced ? forced_phase : phase[k]),
        .load(load[k]), .clock(lane_clock[k]), .freq_used(freq_used[k]), .phase_used(phase_used[k]),
        .edges(lane_edges[k]), .misplaced(lane_misplaced[k])
    );
  end

  // reference, 25 MHz from reference_start, held low while reference_on is low
  initial begin
    clk_ref = 1'b0;
    wait (reference_start > 0.0);
    #(reference_start - $realtime);
    forever begin
      clk_ref = reference_on;
      #(REFERENCE_PERIOD / 2.0);
      clk_ref = 1'b0;
      #(REFERENCE_PERIOD / 2.0);
    end
  end

  function automatic real vctrl_now();
    return filter_solution::vctrl(segment, $realtime);
  endfunction

  // observation
  logic   observing;
  longint reference_edges;
  longint feedback_edges;
  longint count_difference;
  int     cycle_slips;
  int     band_changes;
  int     lol_flags;
  real    vctrl_min;
  real    vctrl_max;
  real    first_lock;
  real    first_fail;
  int     false_locks;

  task automatic observe();
    reference_edges = 0;
    feedback_edges = 0;
    count_difference = 0;
    cycle_slips = 0;
    band_changes = 0;
    lol_flags = 0;
    vctrl_min = vctrl_now();
    vctrl_max = vctrl_min;
    observing = 1'b1;
  endtask

  always @(posedge clk_ref)
    if (observing) begin
      automatic real v = vctrl_now();
      reference_edges = reference_edges + 1;
      if (v < vctrl_min) vctrl_min = v;
      if (v > vctrl_max) vctrl_max = v;
    end

  always @(posedge fb) if (observing) feedback_edges = feedback_edges + 1;

  // a cycle slip: the reference and feedback edge counts, compared half a reference period after
  // each reference edge, move one whole cycle apart (the phase error wraps past half a period)
  always @(negedge clk_ref)
    if (observing && reference_edges - feedback_edges != count_difference) begin
      cycle_slips = cycle_slips + 1;
      count_difference = reference_edges - feedback_edges;
    end

  always @(band) if (observing) band_changes = band_changes + 1;
  always @(posedge lol) if (observing) lol_flags = lol_flags + 1;

  always @(posedge locked) begin
    if (first_lock < 0.0) first_lock = $realtime;
    if (cal_fail) false_locks = false_locks + 1;
  end

  always @(posedge cal_fail) if (first_fail < 0.0) first_fail = $realtime;

`ifndef __ICARUS__
  // the ring starts only once the bias is up, and locked never stands beside cal_fail
  assert property (@(posedge clk_ref) disable iff (!rst_n) en |-> !pd)
    else $fatal(1, "en high while pd is high");
`endif

  // register port, one write a reference cycle
  task automatic write(logic [3:0] address, logic [15:0] data);
    @(negedge clk_ref);
    reg_write = 1'b1;
    reg_address = address;
    reg_data = data;
    @(negedge clk_ref);
    reg_write = 1'b0;
    reg_address = 4'h0;
    reg_data = 16'h0;
  endtask

  task automatic wait_for(real duration);
    #(duration);
  endtask

  // discharged filter, reset released after RESET_TIME
  task automatic power_up();
    filter.preset(0.0, 0.0);
    rst_n = 1'b0;
    wait_for(RESET_TIME);
    rst_n = 1'b1;
  endtask

  // wait for locked or a timeout; 1 when locked
  task automatic wait_lock(input real timeout, output bit success);
    real deadline = $realtime + timeout;
    while (!locked && $realtime < deadline) wait_for(REFERENCE_PERIOD);
    success = locked;
  endtask

  function automatic real microseconds(real seconds);
    return seconds * 1e6;
  endfunction

  function automatic real real_argument(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  function automatic real required_argument(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "+%s= is required", name);
    return value;
  endfunction

  function automatic logic [15:0] freq_code(real ratio);
    int code = int'(ratio * 4096.0);
    if (code < 7 * 4096 + 2048 || code > 16 * 4096 - 1) $fatal(1, "FREQ %g outside 7.5 to 15.999", ratio);
    return 16'(code);
  endfunction

  int trace;

  function automatic void open_trace();
    string path;
    if (!$value$plusargs("trace=%s", path)) $fatal(1, "+trace= is required by this case");
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "can't write the trace %s", path);
  endfunction

  // cases

  // reset release through bias, search, hold and lock
  task automatic case_lock();
    real release_time;
    bit success;
    power_up();
    release_time = $realtime;
    wait_lock(LOCK_TIMEOUT, success);
    if (success) wait_for(2e-6);
    $display("lock_time_us = %.4f", microseconds((success ? first_lock : $realtime) - release_time));
    $display("band = %0d", band);
    $display("cal_fail = %0d", cal_fail);
    $display("locked = %0d", locked);
    $display("vctrl_final = %.5f", vctrl_now());
  endtask

  bit ramping;
  bit ramp_tracing;
  localparam real RAMP_STOP = 200e-9;

  // a ramp's trace holds the temperature, band and vctrl at every reference edge that it observes
  always @(posedge clk_ref)
    if (ramp_tracing) $fdisplay(trace, "%.6f %0d %.9f", temperature, band, vctrl_now());

  // lock at one end of the table's temperatures and ramp to the other
  task automatic case_ramp(bit rising);
    real low = model_params::sorted_temperature(0);
    real high = model_params::sorted_temperature(model_params::temperatures - 1);
    real from = rising ? low : high;
    real to = rising ? high : low;
    real duration = real_argument("ramp_ms", 10.0) * 1e-3;
    int steps = int'($ceil(duration / TEMPERATURE_STEP));
    bit success;
    temperature = from;
    power_up();
    wait_lock(LOCK_TIMEOUT, success);
    if (!success) $fatal(1, "the loop did not lock at %g C, so the ramp can't start", from);
    wait_for(2e-6);
    if ($test$plusargs("trace=")) open_trace();
    observe();
    ramping = 1'b1;
    ramp_tracing = trace != 0;
    for (int k = 1; k <= steps; k++) begin
      wait_for(duration / steps);
      temperature = from + (to - from) * real'(k) / real'(steps);
    end
    wait_for(2e-6);
    ramp_figures();
  endtask

  task automatic ramp_figures();
    if (ramp_tracing) begin
      ramp_tracing = 1'b0;
      $fclose(trace);
    end
    $display("band_changes = %0d", band_changes);
    $display("lol_flags = %0d", lol_flags);
    $display("cycle_slips = %0d", cycle_slips);
    $display("vctrl_min = %.5f", vctrl_min);
    $display("vctrl_max = %.5f", vctrl_max);
  endtask

  // a ramp ends RAMP_STOP after its first loss of lock, once the new search has moved to band 8, because the
  // search then runs at the ramp's temperature, where the bench's table need not hold every band
  always @(posedge lol)
    if (ramping) begin
      #(RAMP_STOP);
      $display("lost_lock_at_c = %.2f", temperature);
      ramp_figures();
      $finish;
    end

  // closed loop from a given band, plate, vctrl and first phase error, with the logic bypassed
  real    step_reference[$];
  real    step_vctrl[$];
  real    step_feedback[$];
  logic   stepping;
  int     step_lines;
  real    step_edge;      // the last reference edge, and the integral of vctrl up to it
  real    step_area;

  // one trace line a reference edge, paired with the feedback edge of the same count
  function automatic void write_steps();
    while (step_reference.size() > 0 && step_feedback.size() > 0) begin
      real reference_time = step_reference.pop_front();
      $fdisplay(trace, "%.15e %.15e %.9f", reference_time, step_feedback.pop_front() - reference_time,
                step_vctrl.pop_front());
      step_lines = step_lines + 1;
    end
  endfunction

  // vctrl is traced as its mean over the reference cycle that ends at the edge, as the bench takes it
  // from the transistor run
  always @(posedge clk_ref)
    if (stepping) begin
      automatic real area = filter_solution::area(segment, $realtime);
      step_reference.push_back($realtime);
      step_vctrl.push_back((area - step_area) / ($realtime - step_edge));
      step_edge = $realtime;
      step_area = area;
      write_steps();
    end

  always @(posedge fb)
    if (stepping) begin
      step_feedback.push_back($realtime);
      write_steps();
    end

  task automatic case_step();
    int   step_band = int'(required_argument("band"));
    real  start_vctrl = required_argument("vctrl");
    real  start_plate = required_argument("plate");
    real  phase_error = required_argument("phase_error");
    int   cycles = int'(required_argument("cycles"));
    real  start = 10e-9;
    // the divider delay is added so its rise stays after the start at every corner (2.04 ns at ss)
    real  first_reference = start + 2e-9 + model_params::divider_delay + (phase_error < 0.0 ? -phase_error : 0.0);
    real  first_rise = first_reference + phase_error - model_params::divider_delay;
    if (step_band < 0 || step_band > 15) $fatal(1, "+band=%0d is not 0 to 15", step_band);
    if (phase_error <= -REFERENCE_PERIOD / 2.0 || phase_error >= REFERENCE_PERIOD / 2.0)
      $fatal(1, "+phase_error=%g s is not within half a reference period", phase_error);
    if (cycles < 1) $fatal(1, "+cycles=%0d is not positive", cycles);
    open_trace();
    forced = 1'b1;
    forced_band = 4'(step_band);
    rst_n = 1'b0;
    divider_run = 1'b0;
    reference_start = first_reference;
    stepping = 1'b1;
    step_lines = 0;
    wait_for(start);
    filter.preset(start_vctrl, start_plate);
    forced_en = 1'b1;

    // vctrl is taken to have held its start value through the cycle before the first reference edge
    step_edge = first_reference - REFERENCE_PERIOD;
    step_area = filter_solution::area(segment, start) - start_vctrl * (start - step_edge);

    // the ring is aligned on the trajectory that holds until its rise: before the first reference
    // edge when that rise comes first, just after it (with up already on) when it comes later
    if (first_rise <= first_reference) begin
      wait_for(1e-12);
    end else begin
      wait_for(first_reference - $realtime);
      wait_for(1e-15);
    end
    ring.align(first_rise);

    // the divider leaves reset between the ring's last rise before first_rise and first_rise itself
    if (first_rise - 0.5 / ring.frequency > $realtime) wait_for(first_rise - $realtime - 0.5 / ring.frequency);
    divider_run = 1'b1;
    wait (step_lines >= cycles);
    $fclose(trace);
    $display("cycles = %0d", step_lines);
    $display("vctrl_final = %.5f", vctrl_now());
  endtask

  // lanes on the locked ring, lane 0 traced
  logic lane_tracing;

  always @(posedge ph[0]) if (lane_tracing) $fdisplay(trace, "%.15e tap0", $realtime);
  always @(lane_clock[0])
    if (lane_tracing) $fdisplay(trace, "%.15e %s", $realtime, lane_clock[0] ? "rise" : "fall");

  task automatic case_lane();
    int  edges = int'(required_argument("edges"));
    bit  success;
    open_trace();
    forced_freq = freq_code(required_argument("freq"));
    forced_phase = 4'(int'(required_argument("phase")));
    words_forced = 1'b1;
    power_up();
    wait_lock(LOCK_TIMEOUT, success);
    if (!success) $fatal(1, "the loop did not lock, so the lane can't run");
    wait_for(1e-6);
    taps_on = 1'b1;
    wait_for(10e-9);
    lane_tracing = 1'b1;
    @(posedge clk_ref);
    lanes_reset_n = 1'b1;
    wait (lane_edges[0] >= edges);

    // the trace takes the last edge within the same time step, after the count has moved
    wait_for(1e-12);
    lane_tracing = 1'b0;
    $fclose(trace);
    $display("lane_edges = %0d", lane_edges[0]);
    $display("misplaced_edges = %0d", lane_misplaced[0]);
  endtask


  // the logic bench's cases

  // reset release to locked or cal_fail, whichever comes, and what the sequence did meanwhile
  task automatic case_sequence();
    real run = real_argument("run_us", 60.0) * 1e-6;
    real release_time;
    power_up();
    release_time = $realtime;
    observe();
    wait_for(run);
    $display("locked = %0d", locked);
    $display("locked_ever = %0d", first_lock >= 0.0);
    $display("lock_time_us = %.4f", microseconds((first_lock >= 0.0 ? first_lock : $realtime) - release_time));
    $display("cal_fail = %0d", cal_fail);
    $display("fail_time_us = %.4f", microseconds((first_fail >= 0.0 ? first_fail : $realtime) - release_time));
    $display("finished = %0d", first_lock >= 0.0 || first_fail >= 0.0);
    $display("ring_dead = %0d", reg_read[3]);
    $display("false_locks = %0d", false_locks);
    $display("lol_flags = %0d", lol_flags);
    $display("band = %0d", band);
    $display("vctrl_final = %.5f", vctrl_now());
  endtask

  // a disturbance after lock: a step of the ring's speed, or the reference stopped for a while
  task automatic case_relock();
    string disturbance;
    real   start;
    real   deadline;
    int    band_before;
    int    lol_raised;
    bit    relocked;
    real   relock_time;
    bit    lol_held;
    bit    success;
    if (!$value$plusargs("disturbance=%s", disturbance)) $fatal(1, "+disturbance=speed|reference is required");
    if (disturbance != "speed" && disturbance != "reference") $fatal(1, "unknown disturbance '%s'", disturbance);
    power_up();
    wait_lock(LOCK_TIMEOUT, success);
    if (!success) $fatal(1, "the loop did not lock before the disturbance");
    wait_for(5e-6);
    band_before = int'(band);
    observe();
    start = $realtime;
    if (disturbance == "speed") begin
      speed = required_argument("speed");
    end else begin
      reference_on = 1'b0;
      wait_for(required_argument("stop_us") * 1e-6);
      reference_on = 1'b1;
    end

    deadline = $realtime + 20e-6;
    while (!lol && $realtime < deadline) wait_for(REFERENCE_PERIOD);
    lol_raised = lol_flags;
    wait_lock(LOCK_TIMEOUT, success);
    relocked = success;
    relock_time = $realtime - start;
    wait_for(5e-6);
    lol_held = lol;
    write(4'h0, 16'h0002);
    wait_for(1e-6);

    $display("lol_raised = %0d", lol_raised > 0);
    $display("relocked = %0d", relocked);
    $display("relock_us = %.4f", microseconds(relock_time));
    $display("lol_held = %0d", lol_held);
    $display("lol_cleared = %0d", !lol);
    $display("locked_final = %0d", locked);
    $display("band_before = %0d", band_before);
    $display("band_after = %0d", band);
  endtask

  // FREQ and PHASE writes with load requests to every lane while the lanes run
  task automatic case_lanes();
    logic [15:0] first_freq[4] = '{16'h8000, 16'hffff, 16'h7800, 16'ha800};
    logic [3:0]  first_phase[4] = '{4'd3, 4'd12, 4'd15, 4'd7};
    logic [15:0] second_freq[4] = '{16'hc400, 16'h9400, 16'hdc00, 16'h7800};
    logic [3:0]  second_phase[4] = '{4'd0, 4'd5, 4'd1, 4'd9};
    int on_new_words = 0;
    int misplaced = 0;
    int edges_min = 0;
    bit success;
    power_up();
    wait_lock(LOCK_TIMEOUT, success);
    if (!success) $fatal(1, "the loop did not lock, so the lanes can't run");
    wait_for(1e-6);
    taps_on = 1'b1;
    wait_for(10e-9);
    @(posedge clk_ref);
    lanes_reset_n = 1'b1;
    wait_for(1e-6);

    for (int round = 0; round < 2; round++) begin
      for (int k = 0; k < 4; k++) begin
        write(4'(4 + k), round == 0 ? first_freq[k] : second_freq[k]);
        write(4'(8 + k), {12'd0, round == 0 ? first_phase[k] : second_phase[k]});
        write(4'h3, 16'(1 << k));
      end
      wait_for(2e-6);
    end

    for (int k = 0; k < 4; k++) begin
      if (freq_used[k] == second_freq[k] && phase_used[k] == second_phase[k]) on_new_words++;
      misplaced += int'(lane_misplaced[k]);
      if (k == 0 || int'(lane_edges[k]) < edges_min) edges_min = int'(lane_edges[k]);
    end
    reg_address = 4'h3;
    wait_for(1e-9);
    $display("lanes_on_new_words = %0d", on_new_words);
    $display("lane_misplaced_edges = %0d", misplaced);
    $display("lane_edges_min = %0d", edges_min);
    $display("loads_pending = %0d", reg_read[7:4] != 4'd0);
    reg_address = 4'h0;
  endtask

  initial begin
    string name;
    string path;
    reference_on = 1'b1;
    reference_start = 0.0;
    rst_n = 1'b0;
    reg_write = 1'b0;
    reg_address = 4'h0;
    reg_data = 16'h0;
    forced = 1'b0;
    forced_band = 4'h0;
    forced_en = 1'b0;
    divider_run = 1'b0;
    speed = 1.0;
    taps_on = 1'b0;
    lanes_reset_n = 1'b0;
    words_forced = 1'b0;
    forced_freq = 16'hc000;
    forced_phase = 4'h0;
    observing = 1'b0;
    stepping = 1'b0;
    lane_tracing = 1'b0;
    ramp_tracing = 1'b0;
    trace = 0;
    first_lock = -1.0;
    first_fail = -1.0;
    false_locks = 0;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "+params= is required");
    model_params::read_file(path);
    temperature = model_params::corner_temperature;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "+case= is required");

    case (name)
      "lock": begin
        reference_start = REFERENCE_PERIOD;
        case_lock();
      end
      "ramp_up", "ramp_down": begin
        reference_start = REFERENCE_PERIOD;
        case_ramp(name == "ramp_up");
      end
      "step": case_step();
      "lane": begin
        reference_start = REFERENCE_PERIOD;
        case_lane();
      end
      "sequence": begin
        reference_start = REFERENCE_PERIOD;
        case_sequence();
      end
      "relock": begin
        reference_start = REFERENCE_PERIOD;
        case_relock();
      end
      "lanes": begin
        reference_start = REFERENCE_PERIOD;
        case_lanes();
      end
      default: $fatal(1, "unknown case '%s'", name);
    endcase
    $finish;
  end

endmodule
