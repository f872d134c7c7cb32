// ---------------------------------------------------------------------------
// sar_trim_cosim.sv   sar_trim with packed ports for d_cosim
// ---------------------------------------------------------------------------

// vlnggen does not keep the port order of the top module, so every signal
// travels in one of two vectors. The first net of each vector in the
// d_cosim instance line is bit 3 of inputs and bit 6 of outputs.
module sar_trim_cosim (
  input  logic [3:0] inputs,
  output logic [6:0] outputs
);

  sar_trim trim (
    .clk   (inputs[3]),
    .rst_n (inputs[2]),
    .start (inputs[1]),
    .out   (inputs[0]),
    .t     (outputs[6:2]),
    .apply (outputs[1]),
    .done  (outputs[0])
  );

endmodule
