`timescale 1s / 1fs

// i = iup(vctrl) while up is high, less idn(vctrl) while dn is high, and the switches' own charge once a
// comparison; hold and a dead bias stop all three
module charge_pump (
    input  logic                        up,
    input  logic                        dn,
    input  logic                        hold,
    input  logic                        bias_on,
    input  filter_solution::segment_t   filter,
    output real                         current
);
  import model_params::*;

  // long pulses are re-evaluated against vctrl this often
  localparam real UPDATE = 1e-9;

  // The switching charge flows over the first pfd_pulse - pfd_reset_delay of the overlap of up and dn.
  // The pfd model ends both pulses pfd_pulse after the first edge when the second comes within its reset
  // delay, so that stretch lies inside every overlap.
  logic both;
  logic switching;

  assign both = up & dn;

  initial switching = 1'b0;

  // with no switching charge nothing is retimed, so such a file runs as before
  always @(posedge both)
    if (pump_switch_charge != 0.0) begin
      switching = 1'b1;
      #(pfd_pulse - pfd_reset_delay);
      switching = 1'b0;
    end

  function automatic real output_current();
    real v, up_current, down_current;
    if (hold || !bias_on || !(up || dn)) return 0.0;
    v = filter_solution::vctrl(filter, $realtime);
    pump(v, up_current, down_current);

    // the up source can't lift vctrl above vdd, nor the down sink pull it below ground
    if (v >= vdd) up_current = 0.0;
    if (v <= 0.0) down_current = 0.0;
    return (up ? up_current : 0.0) - (dn ? down_current : 0.0) +
           (switching ? pump_switch_charge / (pfd_pulse - pfd_reset_delay) : 0.0);
  endfunction

  int unsigned ticks;

  // while current flows, a tick every UPDATE
  initial begin
    ticks = 0;
    forever begin
      wait (current != 0.0);
      #(UPDATE);
      ticks = ticks + 1;
    end
  end

  initial begin
    current = 0.0;
    forever begin
      current = output_current();
      @(up, dn, hold, bias_on, ticks, switching);
    end
  end

endmodule
