`timescale 1s / 1fs

// bias block: pump and ring currents and vmid, all off while pd is high
module bias (
    input  logic pd,
    output logic on,
    output real  vmid
);
  // taken as settled as soon as pd falls: the ring bench measures the bias and band current's
  // settling on transistors against the sequencer's wait before en, which the model keeps
  assign on = !pd;
  assign vmid = pd ? 0.0 : model_params::vmid;

endmodule
