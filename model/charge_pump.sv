`timescale 1s / 1fs

// i = iup(vctrl) while up is high, less idn(vctrl) while dn is high; hold and a dead bias stop both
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

  function automatic real output_current();
    real v, up_current, down_current;
    if (hold || !bias_on || !(up || dn)) return 0.0;
    v = filter_solution::vctrl(filter, $realtime);
    pump(v, up_current, down_current);

    // the up source can't lift vctrl above vdd, nor the down sink pull it below ground
    if (v >= vdd) up_current = 0.0;
    if (v <= 0.0) down_current = 0.0;
    return (up ? up_current : 0.0) - (dn ? down_current : 0.0);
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
      @(up, dn, hold, bias_on, ticks);
    end
  end

endmodule
