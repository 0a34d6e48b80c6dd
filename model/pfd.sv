`timescale 1s / 1fs

// tristate pfd: two flops set by their clocks, cleared together through the reset delay
module pfd (
    input  logic reference,
    input  logic feedback,
    output logic up,
    output logic dn
);
  import model_params::*;

  logic clear;        // the and of up and dn after the reset delay
  logic cleared;      // clear as the flops' outputs answer it, after their reset-to-output time

  // clear rises a reset delay after up and dn are both high and the flops answer after their
  // reset-to-output time, so the later of the two pulses lasts pfd_pulse; an edge that arrives
  // while clear is high is lost, as in the flops
  initial begin
    up = 1'b0;
    dn = 1'b0;
    clear = 1'b0;
    cleared = 1'b0;
  end

  always @(up, dn) clear <= #(pfd_reset_delay) up & dn;

  always @(clear) cleared <= #(pfd_pulse - pfd_reset_delay) clear;

  always @(posedge reference or posedge cleared)
    if (cleared) up <= 1'b0;
    else if (!clear) up <= 1'b1;

  always @(posedge feedback or posedge cleared)
    if (cleared) dn <= 1'b0;
    else if (!clear) dn <= 1'b1;

endmodule
