`timescale 1s / 1fs

// r in series with c1, c2 across, vctrl tied to vmid through the hold gate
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
  task automatic restart(real v, real p);
    real area = segments == 0 ? 0.0 : filter_solution::area(segment, $realtime);
    if (v > vdd) v = vdd;
    if (v < 0.0) v = 0.0;
    segment = filter_solution::begin_segment($realtime, v, p, area, current, hold, 1.0 / HOLD_RESISTANCE, vmid,
                                              resistor, c1, c2);
    segments = segments + 1;
  endtask

  // charge on both capacitors
  task automatic preset(real v, real p);
    restart(v, p);
  endtask

  initial segments = 0;

  always @(current, hold, vmid) begin
    if (segments != 0)
      restart(filter_solution::vctrl(segment, $realtime), filter_solution::plate(segment, $realtime));
  end

endmodule
