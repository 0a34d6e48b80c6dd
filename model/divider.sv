`timescale 1s / 1fs

// divide by 16 of ph0: div2 toggles on every rise of ph0, fb is high for counts 0 to 7
module divider (
    input  int unsigned cycles,     // rises of ph0, which clock the divider
    input  logic        reset_n,
    output logic        div2,
    output logic        fb
);
  import model_params::*;

  logic [3:0]  count;
  logic [3:0]  next;
  int unsigned counted;     // ph0 rises already taken
  logic        fb_next;     // fb before the divider's delay

  assign next = count + 4'd1;

  // out of reset, the first rise of ph0 raises fb; div2 feeds only the frequency counter, whose
  // counts don't depend on its delay, so it switches with ph0 and only fb carries divider_delay
  always @(cycles or negedge reset_n)
    if (!reset_n) begin
      count <= 4'd15;
      counted <= cycles;
      div2 <= 1'b0;
      fb_next <= 1'b0;
    end else if (cycles != counted) begin
      counted <= cycles;
      count <= next;
      div2 <= !div2;
      fb_next <= !next[3];
    end

  always @(fb_next) fb <= #(divider_delay) fb_next;

endmodule
