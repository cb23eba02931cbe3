// ----------------------------------------------------------------------------
// sirten_cal_cosim.v    Single-vector wrapper for d_cosim
// ----------------------------------------------------------------------------

// vlnggen orders ports by its own rule, so the controller is seen through
// one input and one output vector, most significant bit first.
module sirten_cal_cosim (
  input  wire [5:0]  in,
  output wire [17:0] out
);

  sirten_cal calibration (
    .clk      (in[5]),
    .rst_n    (in[4]),
    .dec      (in[3:0]),
    .trim     (out[17:2]),
    .cal      (out[1]),
    .cal_done (out[0])
  );

endmodule
