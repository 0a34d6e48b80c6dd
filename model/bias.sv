`timescale 1s / 1fs

// bias block: pump and ring currents and vmid, all off while pd is high
module bias (
    input  logic pd,
    output logic on,
    output real  vmid
);
  // the bias's own start-up is not measured, so it is taken as settled as soon as pd falls; the
  // sequencer's 25 reference cycles of bias settling are then margin in the model
  assign on = !pd;
  assign vmid = pd ? 0.0 : model_params::vmid;

endmodule
