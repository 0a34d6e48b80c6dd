`timescale 1s / 1fs

// r in series with c1, c2 across, vctrl tied to vmid through the hold gate; each segment also
// carries the ring's control u, vctrl through the tuning path's lag
module loop_filter (
    input  real                         current,    // pump current into vctrl, A
    input  logic                        hold,
    input  real                         vmid,
    output filter_solution::segment_t   segment,
    output int unsigned                 segments    // counts every new segment, so the ring retimes
);
  import model_params::*;

  // hold transmission gate (2 um / 4 um at minimum length) near mid-rail
  localparam real HOLD_RESISTANCE = 2.0e3;

  // new stretch from the state reached now; the pump's output stage saturates at the rails
  task automatic restart(real v, real p, real u, real u_area);
    real area = segments == 0 ? 0.0 : filter_solution::area(segment, $realtime);
    if (v > vdd) v = vdd;
    if (v < 0.0) v = 0.0;
    segment = filter_solution::begin_segment($realtime, v, p, area, current, hold, 1.0 / HOLD_RESISTANCE, vmid,
                                              resistor, c1, c2, tuning_delay, u, u_area);
    segments = segments + 1;
  endtask

  // charge on both capacitors, with the ring's control settled on vctrl
  task automatic preset(real v, real p);
    real u_area = segments == 0 ? 0.0 : filter_solution::lagged_area(segment, $realtime);
    restart(v, p, v, u_area);
  endtask

  initial segments = 0;

  always @(current, hold, vmid) begin
    if (segments != 0) begin
      restart(filter_solution::vctrl(segment, $realtime), filter_solution::plate(segment, $realtime),
              filter_solution::lagged(segment, $realtime), filter_solution::lagged_area(segment, $realtime));
    end
  end

endmodule
