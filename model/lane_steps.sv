`timescale 1s / 1fs

// one step of the lane's edge sequence acc(j + 1) = acc(j) + FREQ, modulo 16 with 12 fraction bits
package lane_steps;

  localparam int FRACTION_BITS = 12;
  localparam int INTERVAL_MIN = 7;
  localparam int INTERVAL_MAX = 16;

  typedef struct {
    int fraction;   // fraction bits of the accumulator
    int applied;    // PHASE in force
    int taps;       // taps from this edge to the next
  } step_t;

  // the integer part of FREQ plus the fraction's carry, and one tap towards the PHASE word: later
  // only on an interval of at most 15 taps, earlier only on one of at least 8
  function automatic step_t step(step_t last, logic [15:0] freq, logic [3:0] phase);
    step_t next;
    int sum = last.fraction + int'(freq[FRACTION_BITS-1:0]);
    int interval = int'(freq[15:FRACTION_BITS]) + (sum >> FRACTION_BITS);
    int move = 0;
    if (last.applied < int'(phase) && interval < INTERVAL_MAX) move = 1;
    else if (last.applied > int'(phase) && interval > INTERVAL_MIN) move = -1;
    next.fraction = sum % (1 << FRACTION_BITS);
    next.applied = last.applied + move;
    next.taps = interval + move;
    return next;
  endfunction

endpackage
