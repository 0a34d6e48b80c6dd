`timescale 1s / 1fs

// tristate pfd: two flops set by their clocks, cleared together through the reset delay
module pfd (
    input  logic reference,
    input  logic feedback,
    output logic up,
    output logic dn
);
  import model_params::*;

  logic clear;

  // clear rises a reset delay after up and dn are both high and the flops answer after their
  // reset-to-output time, so the later of the two pulses lasts pfd_pulse; an edge that arrives
  // while clear is high is lost, as in the flops
  initial begin
    up = 1'b0;
    dn = 1'b0;
    clear = 1'b0;
  end

  always @(posedge reference or posedge clear)
    if (clear) up <= #(pfd_pulse - pfd_reset_delay) 1'b0;
    else up <= 1'b1;

  always @(posedge feedback or posedge clear)
    if (clear) dn <= #(pfd_pulse - pfd_reset_delay) 1'b0;
    else dn <= 1'b1;

  always @(up, dn) clear <= #(pfd_reset_delay) up & dn;

endmodule
